# Model: known-answer tests and planted faults

The model's tests (tests/test_model.py) give each term a value that is neither zero nor symmetric and check the result against a figure worked out by hand in the test. Functions of one clock are checked entry by entry (window and DEM patterns, the mirror's two phases at 100 nA, 1 µA and 10 µA, window and integrator gain, switch charge, the drain of q0 through Rs·Cdl with Rs·Cdl = 12 µs and a 3 µs clock, core leakage). The loop is checked by short traces with charge put on Cf at one clock and the decisions listed clock by clock, for example 4.2 pC from the 0.35 pC reset level takes six reference clocks, and five with a 0.7 pC edge charge. Whole frames at 9.975 µA and M = 32, where the ideal count is exactly 228, take one term at a time sized to move the count by about 1.7, so that a lost sign, a doubled factor or a dropped term each land on a different code.

The count at the ends of the clocks is checked at M = 1 across the band (73.5 counts, 100 nA, 315 nA and between), where N must lie within half a count of 256·Iin/Iref. The Monte Carlo is checked where its percentile has a closed answer. With one count of sigma in the reset level, the frozen sample or the frame noise, and the ideal count an integer, the 99.73rd percentile is exactly three counts (1.316% at M = 32, 3.0% at M = 1, 136.7 nA). A q0 of ±4 pC on a frame that reads 1.7 counts high shows that the worse sign stands.

The parameter reader runs on canned block logs in tests/cases/model, one folder for each run of the model bench. The noise runs hold white noise up to 1 MHz, for which the counted charge is exact (each 2 µs window sees 2·S²·B of its own, and at M = 1 only the frame's two ends count). The tests also check that a missing figure, a garbled number, a NaN, a run at the wrong current or M, and identical mismatch samples each fail.

## What the tests found

- The Monte Carlo injected the frame-noise estimate, which is charge of the reading, unscaled into the windows, so at M > 1 the frame noise counted M times too much (84% at the percentile for 1% sigma at M = 32). monte_carlo now divides it by M (test_frame_noise_at_the_percentile).
- A NaN in a parameter or in the loop's inputs made the comparator read low for the rest of the frame, so the Monte Carlo printed a finite error. The loop now refuses any NaN or infinity in the parameters or its inputs, and noise_sigma turns a table that PCHIP refuses into a ModelError.

## Planted faults

A throw-away script copied the model and the benches, applied one textual change at a time to model/conversion.py or model/bench.py, and ran the test file on each copy. The 126 changes were sign flips, factors of 2, swapped arguments and operands, min for max and the reverse, < for <= and off-by-one slices and ranges, spread over every term, the Monte Carlo, the sweep and the reader. The tests catch 123. The three that pass do not change what the model computes:

| Change | Why it passes |
|---|---|
| comparator `charge < 0` to `charge <= 0` | differs only when Cf sits exactly on the trip point, which no frame reaches except by construction |
| noise table needs one current instead of two | PCHIP refuses a one-point table, and noise_sigma turns that into the same ModelError |
| reset level's draw subtracted instead of added | the Gaussian draw has the same distribution either way |

The whole file runs in about 4 s.

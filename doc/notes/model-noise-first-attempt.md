# Model noise: first attempt, more current in OTA2

The model's worst error is set by the conveyor's noise estimate (design note "Conveyor: noise in a frame"). Its worst point is not at 100 nA but at the bottom of a range with M > 1 (1.26 uA at M = 8 on the committed conveyor), where each 2 us window samples the voltage across the double layer on its own. There the counted variance lies between 30 and 300 kHz, inside the loop's band at 1 uA, and OTA2's own devices make nearly all of it: the input pair about 40%, the folding sinks about 30% and the loads about 10%, all thermal. So we first spent the active-current margin on OTA2.

The change was a tail of eighteen units instead of ten, an input pair of twice the width (W = 120, 1440 um² a side, which moves it further toward weak inversion) and sinks of W = 3 instead of 2 at the same length, so that they carry about 1.7 uA each. We did not lower the sinks' gm by length or degeneration. They already take 0.45 V of the 0.62 V at the folding nodes, and the nodes cannot move up much because GATE sits at only 0.90 V at 100 nA.

| Figure (tt) | Committed | This attempt |
|---|---|---|
| noise_pct, 100 nA, M = 1 (1 sigma) | 2.26 | 1.59 |
| noise_pct, 1 uA, M = 4 (1 sigma) | 2.22 | 2.03 |
| noise_pct, 10 uA, M = 32 (1 sigma) | 1.09 | 0.88 |
| model worst error, noise at 3 sigma | 9.81 at 1.26 uA, M = 8 | 8.82 at 0.63 uA, M = 4 |
| loop crossover and phase margin, 100 nA | 21.5 kHz, 67.3 deg | 34.4 kHz, 76.7 deg |
| loop crossover and phase margin, 10 uA | 820 kHz, 62.6 deg | 1250 kHz, 57.7 deg |
| iactive_ua (10 uA, M = 32) | 8.48 | 9.72 |
| q0_pc, first frame (10 uA, M = 32) | -3.13 | -2.88 |

The noise comes from `signoff sim signoff/lagless_amp_adc.toml noise_conveyor --corner tt --samples 0 --at iin=100n,1u,10u`, the loop from the same command for loop_conveyor, and the current and charge from `signoff sim signoff/lagless_amp_adc.toml convert --corner tt --samples 0 --at iin=10u --at m=32`. Each ran in a scratch clone of commit e80e328, once as committed and once with the change above. The model figure takes the model bench's tt parameters, rebuilds the noise rows from these three spectra with noise.py's noise_figures exactly as the model bench does, and runs the model's range sweep. With the model bench's five noise currents (300 nA and 3 uA added) the worst error reads 9.94% as committed and 9.33% with the change.

The 100 nA figure fell by the square root of the current, as expected, but the worst point hardly moved. Above the sensor's corner the loop's crossover scales with OTA2's gm while the input noise density scales with one over it, so what a window at M > 1 counts stays about the same (it behaves like kT/C on GATE, whose own capacitance the crossovers put near 45 fF). The 10 uA crossover also rose to 1.25 MHz and took 5 degrees of margin. More current in OTA2 therefore cannot bring the worst point down. We tried narrowing the loop next (second attempt).

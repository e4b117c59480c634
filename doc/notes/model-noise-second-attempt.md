# Model noise: second attempt, a lag-lead at GATE

Because the counted noise at M > 1 follows the loop's band rather than OTA2's gm (first attempt), we narrowed the band. This is the lag-lead that the design note "Conveyor: noise in a frame" left unbuilt: a 15 Mohm high-resistance poly resistor (l = 15000) in series with a 165 um square MIM capacitor (about 55 pF) from GATE to VSS, with its zero near 200 Hz. Above the zero, OTA2 drives 15 Mohm instead of GATE's own capacitance of about 45 fF, so the loop gain there is gm·R·gm_Mf·Rs. By hand that is below one at 1 uA and about five at 10 uA, and at 100 nA the crossover falls into the sensor's integrating region, near 1 kHz. The loop turns resistive before it crosses, so the margin goes up, not down.

| Figure (tt) | Committed | This attempt |
|---|---|---|
| noise_pct, 100 nA, M = 1 (1 sigma) | 2.26 | 0.85 |
| noise_pct, 1 uA, M = 4 (1 sigma) | 2.22 | 0.35 |
| noise_pct, 10 uA, M = 32 (1 sigma) | 1.09 | 0.60 |
| model worst error, noise at 3 sigma | 9.81 at 1.26 uA, M = 8 | 5.48 at 100 nA, M = 1 |
| loop crossover and phase margin, 100 nA | 21.5 kHz, 67.3 deg | 0.84 kHz, 80.2 deg |
| loop crossover and phase margin, 1 uA | 153 kHz, 79.2 deg | 7.9 kHz, 103 deg |
| loop crossover and phase margin, 10 uA | 820 kHz, 62.6 deg | 123 kHz, 93.2 deg |
| iactive_ua (10 uA, M = 32) | 8.48 | 8.50 |
| q0_pc, first frame (10 uA, M = 32) | -3.13 | +36.5 |
| err_pct, first frame (10 uA, M = 32) | 0.21 | 5.77 |

The runs are those of the first attempt (noise_conveyor and loop_conveyor at tt, convert at tt with `--at iin=10u --at m=32`), in a scratch clone of commit e80e328 with the resistor and capacitor added to conveyor_amp on GATE. The model figure is built the same way, and it reads 5.48% with the model bench's five noise currents too. The worst point has moved to 100 nA at M = 1, where the noiseless error alone is 2.93% and the noise adds 2.55% at 3 sigma.

The noise is what we wanted, but the hand-over is lost. The capacitor sits behind a time constant of 0.8 ms, so it lags every move of GATE. At wake the park feeds must charge it through the resistor, and after the hand-over it keeps drawing current from OTA2's output, so WE sat 0.75 mV low on average through the first frame at 10 uA (15 uV as committed). That frame starts with 36.5 pC on the double layer and reads 5.8% low. The 100 nA loop, crossing at 0.84 kHz, also has a time constant near 0.2 ms for any step at WE, against the 18 us that the wake budget gives. The wake bench was not run with this change. A switch that parks the capacitor at GATE's level in power-down would leave the slow recovery in place, so we did not pursue one.

The lag-lead does show where the 100 nA noise now comes from. With the band below 1 kHz the frame's two ends no longer cancel the sinks' flicker noise, which now makes half of the variance at 100 nA, ahead of the input pair's thermal noise (18%). That led to the third attempt.

# Model noise: third attempt, larger folding sinks

With the lag-lead of the second attempt, the 100 nA frame counts mostly noise between 100 Hz and 1 kHz, and the folding sinks' flicker noise made half of it. Flicker noise referred to the input falls with the sinks' gate area at a fixed W/L, so we kept the lag-lead and made each sink six devices of W = 4, L = 15 instead of three of W = 2, L = 15. That gives the same W/L and current with four times the area (360 um² a side), and we did not change anything else.

| Figure (tt) | Committed | Second attempt | This attempt |
|---|---|---|---|
| noise_pct, 100 nA, M = 1 (1 sigma) | 2.26 | 0.85 | 0.66 |
| noise_pct, 1 uA, M = 4 (1 sigma) | 2.22 | 0.35 | 0.33 |
| noise_pct, 10 uA, M = 32 (1 sigma) | 1.09 | 0.60 | 0.57 |
| model worst error, noise at 3 sigma | 9.81 at 1.26 uA, M = 8 | 5.48 at 100 nA, M = 1 | 4.90 at 100 nA, M = 1 |
| loop phase margin, 100 nA and 10 uA | 67.3 and 62.6 deg | 80.2 and 93.2 deg | 80.2 and 93.4 deg |
| iactive_ua (10 uA, M = 32) | 8.48 | 8.50 | 8.66 |
| q0_pc, first frame (10 uA, M = 32) | -3.13 | +36.5 | +36.1 |

The runs and the model figure are made as in the first attempt, in a scratch clone of commit e80e328 with the lag-lead of the second attempt and the larger sinks. With the model bench's five noise currents the worst error also reads 4.90%. At 100 nA the sinks' flicker noise fell from 53% to 23% of the variance. The input pair now leads with 30% thermal and 11% flicker, followed by the sinks' thermal noise (18%) and the loads (9%). The hand-over is as bad as in the second attempt, and NB now carries about four times the sink gate capacitance, which the follower must charge at wake. Neither the wake bench nor blk_ota2 was run with this change.

## Why model_range is out of reach

The worst point of every attempt that narrowed the band is 100 nA at M = 1, and there the model's noiseless error is already 2.93% at tt. The 3% limit leaves 0.07% for the noise at 3 sigma, so the noise would have to be 0.023% at 1 sigma. That is 28 times below the best figure here (0.66%) and 100 times below the committed one. It is also below the noise of the sensor itself. In the same runs, the thermal noise of the sensor's 100 ohm series resistor alone gives 0.049% of the 100 nA frame at 1 sigma with the committed loop, and 0.013% with the lag-lead.

The conveyor cannot close that gap. OTA2's contribution falls only as one over its current, so a factor of 800 in variance is far beyond the 3.5 uA left under the 12 uA limit. More current also does nothing for the M > 1 points, because the loop's band rises with it (first attempt). Narrowing the band is the only change that moved the worst figure by much, and it costs the hand-over, leaving 36 pC on the double layer and an error of 5.8% in the first frame at 10 uA. Even the 0.3% at 1 sigma that the error budget allows would put the worst error at about 3.8%.

At 100 nA and M = 1 the row is therefore nearly used up before any noise by the noiseless terms, which are the 1.37% step of a 73-count frame, the starting-charge bound and the reset level's offset at 3 sigma. The conveyor's noise comes on top of them. None of the three changes is proposed for the design. The first attempt alone keeps the hand-over and the margins (noise 1.59% at 100 nA for 1.24 uA more), but it leaves the worst error at 8.8%. It has also only been run at tt.

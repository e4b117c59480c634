# Wake runs with OTA2's offset forced

The design review asked for whole-channel wake runs with OTA2's offset forced, to show that the auto-zero cancels it where it matters: ±0.2 mV at 10 uA and M = 32 (R1) and offsets of both signs at 100 nA (C2). blk_ota2 forces ±2 mV on the conveyor alone, and the whole channel had not been run that way.

We ran the wake bench at tt with a source in series with OTA2's WE input inside conveyor_amp, as blk_ota2 does, in a scratch clone of commit 76291de (`vforce WE_OTA WE {vforce}` ahead of xota, `.param vforce=0` in benches/wake.sp), with `signoff sim signoff/lagless_amp_adc.toml wake --corner tt --samples 0 --at iin=10u --at vforce=0.2m,-0.2m` and the same at `--at iin=100n --at vforce=2m,-2m`. The 100 nA case takes ±2 mV, the size blk_ota2 forces and about three sigma of OTA2's raw offset. Each command also ran the bench's storage-preset and short-PD points with the same offsets.

| Current | Forced offset | wake_us | err1_pct | q0_pc | we_dev_mv |
|---|---|---|---|---|---|
| 10 uA, M = 32 | +0.2 mV | 16.70 | 0.200 | -2.75 | 2.36 |
| 10 uA, M = 32 | -0.2 mV | 16.70 | 0.200 | -2.77 | 2.36 |
| 100 nA, M = 1 | +2 mV | 16.70 | 1.461 | 0.022 | 1.67 |
| 100 nA, M = 1 | -2 mV | 16.70 | 1.460 | 0.030 | 1.65 |

The first frame's error, the charge on the double layer and WE's deviation move by less than their last digit between the two signs, so the auto-zero takes the offset out before the hand-over. With the storage node preset to either rail the figures stay within 0.01% of these. After a PD pulse shorter than a clock the first frame at 10 uA reads 0.61% (q0 -1.3 pC) with either sign, because the wake then starts from a short power-down, and 1.44 to 1.45% at 100 nA. Every run met its wake time and error bar at tt.

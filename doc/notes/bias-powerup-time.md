# Bias: the first wake after power-up needs a power-up time

## Fault

The wake time (16.7 us from PD falling) held only from a power-down that started from the power-down operating point, which is where every wake and convert run began. After the supplies rise, the bias block's NREF filter (two sections, about 20 pF) is charged by IREF's 350 nA alone, and BIAS_HOLD cuts it off NREF from PD falling to edge 8. A wake soon after power-up therefore zeroed OTA2 and ran its first frame on low IB1 and IB2. In the wake bench's power-up runs on commit 1cd145c (10 uA, M = 32, supplies and IREF from zero over 2 us, PD high from the start), the first frame at tt read 8.2% off with PD falling 20 us after the ramp began, 10.5% at 50 us and 1.17% at 100 us; with PD low as the supplies came up it read N = 256 against 228.6.

## Fix

No circuit change. The wake bench takes `ramp` (supplies and IREF from zero, no operating point), and the project's row wake_after_powerup holds the wake time at every corner with PD falling 200.3 us after the ramp began. In the same runs the first frame met its row from 150 us at every corner and crossing run (worst 0.73% at ss, 70 C) and read 0.21 to 0.29% from 200 us. The README's and the datasheet's "Power-down and wake" sections and pins tables ask for PD high (or RESET_N low) while AVDD, DVDD and IREF rise and for at least 200 us after; the commit message of 1cd145c lists every run.

# Bias: the comparator's kick on VCM took a count from every frame

## What went wrong

The model read one count more than the transistors in nearly every frame (1.4 to 1.7% at 100 nA). We recorded VOUT, VCM and D of a whole frame in the channel (a scratch copy of the convert deck at tt, 100 nA and 10 uA) and found the comparator tripping at VOUT - VCM = -8.1 mV, where blk_comparator puts the trip point at +4.8 mV. The reset level sat 13.7 mV above VCM, so the reset margin in the channel was 22 mV (1.25 LSB) instead of about 9 mV (half an LSB). Every first decision still came out D = 0, but the loop started 0.75 LSB further from the trip point than the model assumed, and the count came out low by that much on average. With N counted at the ends of the clocks, the same margin would also have left the quantisation error at -1.25 to -0.25 counts instead of centred.

## Cause

The bias block decoupled VCM with 0.3 pF (a 12 um MIM square). The StrongARM pulls about 22 fC from each input gate at every evaluation, and on 0.3 pF that swung VCM by -35 mV at the rising edge and +25 mV at the falling edge, and VCM took most of a clock to recover. blk_comparator and the comparator note assumed 5 pF behind 500 kOhm on VCM, where the kick is 5 mV.

## Fix

VCM now has 5 pF (a 50 um MIM square). The kick on VCM is then small, and the trip point is set by the kick on VOUT alone: 11.6, 10.2 and 12.4 mV above VCM at tt, ss_cold and ff_hot. OTA1's INN went from 46 to 52 um wide, which lifts the reset level to about 21 mV above VCM, so the margin is 9.2, 9.1 and 10.4 mV (0.53, 0.52 and 0.60 LSB). These figures come from model/reset_level.sp, which joins the integrator and comparator on the bias block's own IB1 and VCM (runs of the working tree before the commit that adds this note, outside CI). The model now takes the margin and its mismatch sigma from that deck at each corner.

With the stiff VCM, a reset of half a clock (the reset of a running frame) brings VOUT back within 0.2 mV of the level after a long reset. With 0.3 pF the two differed by 1.8 mV.

## The divider behind the 5 pF

With the 1 um divider diodes, VCM's 5 pF charged so slowly at wake that VCM was still 2.5 mV short at the first integration clock, and OTA2's zero at ss_cold took 9.03 us against the 9 us of ota2_zero_time (clean-clone CI run of commit bf8fe36, 8.95 us before). The bias block shares its switched top node between the divider and the DUMP clamp's copy, so the clamp, and with it the reference copy's kick on the NREF filter, came up later too. The divider diodes are now 4 um wide. The clamp's copies keep their widths, since the divider's voltages do not change. The zero at ss_cold then reads 8.96 us, and the macro's active current at tt rose from 8.48 to 9.10 uA (clean-clone CI run of commit 0a6d7dc), which a later OTA2 must leave room for.

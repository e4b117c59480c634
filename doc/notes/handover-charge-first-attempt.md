# Hand-over charge at 10 uA: first attempt, one park level

Mf was parked on a 7/16-size replica fed with a quarter of an IB2 unit, so that it idled near 100 nA, the bottom of the range, whatever the frame's M. The first frame at 10 uA and M = 32 then started with 6.7 pC on the double layer, and at 1 uA and M = 4 with 2.6 pC, against budgets of 2.5 and 1 pC (`signoff sim ... convert --corner tt` on commit a68fe10, first frame, q0_pc).

Two terms made the charge. At the hand-over OTA2 had to move GATE by n·Ut·ln(I/Ipark), driven only by the sag at WE, which takes about C_gate·ΔV_gate/(gm·Rs) from the double layer, near 6 pC from 100 nA to 10 uA. And until the hand-over the VWE line carried the sensor current less Mf's, so the tie and the line's 5 ohm held WE 100 uV low at 10 uA, and WE stepped up when Mf took over.

The fix tried next was to park Mf near the current that the frame's range implies (second attempt).

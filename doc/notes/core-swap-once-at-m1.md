# Conveyor core: one swap a frame at M = 1

With the core drawn, blk_core's copy error at 100 nA (M = 1, tt) was 0.72 to 0.77% on the
extracted netlist against 0.39% on the schematic, both over the 0.3% that the error budget
gives the mirror and the switch at 100 nA. At M = 1 MOD stays high, and the halves then
swapped in every clock, each swap inside the window. The mirror's gate G carries about
6 pF of mirror and cascode gates, and at 100 nA its gm is about 2.7 uS, so each swap's
disturbance takes about 2 us to die away and reaches SUM; every clock paid it.

Runs on the extracted netlist (tt, 100 nA, one run each, runs in build/ of this change):
no wiring capacitance at all 0.36%, only the capacitance to AVDD and VSS 0.43%, all but
the couplings to the MOD and DEM nets 0.56%, everything 0.72%. The couplings between the
DEM drive lines and A and B (about 0.5 fF each) come back as charge because A and B
change sides at the same edge. Moving the drive tracks next to the PMOS row, which
halved those couplings, left the figure at 0.77%.

Fix: at M = 1 the controller swaps the halves once a frame, in the middle of clock 128,
so each half serves 128.5 and 127.5 clocks (a residue of 1/512 of the halves' mismatch)
and the swap's charge lands once in 256 clocks. blk_core at M = 1 now drives DEM in the
same way and takes the copy over the whole frame. Copy error at tt, 100 nA: 0.21%
schematic, 0.22% extracted. At M > 1 nothing changed: the halves swap in the clock after
each window, while the copy goes to DUMP.

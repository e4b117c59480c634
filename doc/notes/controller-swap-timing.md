# Controller: timing of the mirror swap and the comparator enable

The first controller toggled DEM on the same rising edge on which MOD fell at the end of each window. The conveyor core's bench (blk_core, tt, 100 nA) showed why that is wrong: the crossbar's switch charge is released while the copy is still steered to SUM, and about 2.7% of a window's charge at 100 nA ends up in SUM.

DEM now toggles on the falling clock edge in the middle of the first clock after each window, half a period away from both MOD edges, so its charge goes to DUMP. At M = 1, where MOD stays high, it first toggled at every falling edge, so that each mirror half served exactly half of every clock; since the core was drawn it toggles once a frame (the note on one swap a frame at M = 1). Whole-channel convert runs at tt with the new timing still read 1.2% low at 2 uA and 5 uA. A diagnostic run at 2 uA showed that the converter's own charge balance closes to 0.04 pC in 127 pC, and that what remains comes from the WE pin current ringing after each swap, which is a matter for the core (see the note on window ripple).

The comparator's clock gate (EN) was first opened on the rising edge that starts the reset clock. Its AND gate then passed the rest of that high CLK phase as a short clock pulse and the comparator took a stray decision. EN is now set and cleared on the falling edge, while CLK is low. Only an asynchronous PD can still close it mid-pulse, which is harmless because the frame is being thrown away.

# Conveyor core: a port with nothing on it floats once extracted

The first extracted run of blk_core (tt, 10 uA) read we_dev_mv = 6.0 and a hand-over charge
of 200 pC, against 0.51 mV and 0.14 pC on the schematic. Its log held "singular matrix:
check node vcasp" and failed gmin and source stepping, so the transient started from no
operating point at all.

VCASP, the fixed cascode gate of an earlier mirror, was still a port of conveyor_amp and
conveyor_core although no device used it (the note on the mirror's cascode bias). On the
schematic the node had no element and ngspice left it out. The drawn port is a labelled
piece of metal, and extraction gave it its capacitances to WE, G and the substrate: a node
with only capacitors on it, which has no DC solution.

Fix: VCASP is gone from both subcircuits, from ip/channel.sp and from every bench. The
extracted run then read we_dev_mv = 0.61 and qho_pc = -0.20, and the schematic's figures
did not move.

# Core copy at 10 uA: first attempt, cascodes of L = 2

The drawn core first read a copy error of -0.234% at ss_cold and +0.306% at ff_hot, 10 uA, and 0.415% at ff_hot, 100 nA, against the ±0.1% and ±0.3% that the budget's mirror and switch terms give (blk_core on the extracted core, commit e882a13). The schematic read the same, so the drawing was not the cause.

A DC sweep of the core alone (GATE driven until WE carries the current, SUM and DUMP held at AVDD/2) gives the same figures to within 0.02%, so the error is the mirror's static copy and not the switches' charge. At ss_cold and 10 uA the mains carry Vsd = 0.21 V with Vdsat = 0.25 V: under a self-cascode in strong inversion the lower device always sits in triode (near 0.84 Vov for a W/L ratio of 37), where its current moves about 1.3/Vov per volt of Vsd. The two cascodes see different Vsd, because the diode side's drain is G and the copy's is SUM through the steering switch (0.78 V against 0.91 V at ss_cold, 10 uA; G rises above SUM at ff_hot and low current), and the DIBL of the L = 1 cascodes turns that difference into a few millivolts between the mains' drains. The sign of the error follows G against SUM, negative at ss_cold and positive at ff_hot.

We kept the W/L ratio and doubled the cascodes' length (W 150, L 2, each of the four), which halves their DIBL. On the schematic (scratch copy of commit e882a13 with this core, `signoff sim signoff/conveyor_core.toml blk_core --schematic` at each corner) the copy reads 0.050, -0.130 and +0.167% at 10 uA (tt, ss_cold, ff_hot) and 0.152, 0.101 and 0.265% at 100 nA. The hand-over figure of the block (qho_pc) did not move (0.26 pC at tt, 100 nA, as before), although the cascodes double their gate area on G.

Drawn (24 fingers of W 12.5 a row) and extracted (`signoff run signoff/conveyor_core.toml` on the commit that draws them), the copy reads 0.062, -0.119 and +0.183% at 10 uA and 0.171, 0.116 and 0.280% at 100 nA. The 100 nA row is met at every corner, and this core is kept. The 10 uA row still misses at ss_cold and ff_hot (second attempt).

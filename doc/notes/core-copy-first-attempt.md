# Core copy: first attempt, cascodes of L = 2

The drawn core reads a copy error of -0.234% at ss_cold and +0.306% at ff_hot at 10 uA, and 0.415% at ff_hot at 100 nA, against the ±0.1% and ±0.3% that the budget's mirror and switch terms give (blk_core on the extracted core, commit e882a13). The schematic reads the same, so the drawing is not the cause.

A DC sweep of the core alone (a scratch deck on the schematic of commit e882a13, not kept: GATE driven until WE carries the current, SUM and DUMP held at AVDD/2) gives the same figures to within 0.02%, so the error is the mirror's static copy and not the switches' charge. At ss_cold and 10 uA the mains carry Vsd = 0.21 V with Vdsat = 0.25 V: under a self-cascode in strong inversion the lower device always sits in triode (near 0.84 Vov for a W/L ratio of 37), where its current moves about 1.3/Vov per volt of Vsd. The two cascodes see different Vsd, because the diode side's drain is G and the copy's is SUM through the steering switch (0.78 V against 0.91 V at ss_cold and 10 uA; G rises above SUM at ff_hot and at low current), and the DIBL of the L = 1 cascodes turns that difference into a few millivolts between the mains' drains. The sign of the error follows G against SUM, negative at ss_cold and positive at ff_hot.

We kept the W/L ratio and doubled the cascodes' length and width (W 150, L 2, each of the four), which halves their DIBL and quadruples their gate area. On the schematic (scratch copy of commit e882a13 with this core, `signoff sim signoff/conveyor_core.toml blk_core --schematic` at each corner) the copy read 0.050, -0.130 and +0.167% at 10 uA (tt, ss_cold, ff_hot) and 0.152, 0.101 and 0.265% at 100 nA. Drawn (24 fingers of W 12.5 a row) and extracted, in the signoff run of commit e80e328, it read 0.062, -0.119 and +0.183% at 10 uA and 0.171, 0.116 and 0.280% at 100 nA, so the 100 nA row was met at every corner. Cascodes of the old area at other lengths (W 37.5 at L 2, W 50 at L 1.5, W 100 at L 0.75) were worse in the same DC sweep at every corner.

The whole channel did not accept it. In the clean-clone CI run of commit e80e328 the first frame after a wake at 100 nA read 2.80% at tt (2.48% against the pin current, one count below the frame before), against 1.5%, so wake_time read 530.7 us there (16.7 us before). The cascodes' gate area sits on G, which at 100 nA only Mf's current can move, and the copy of the first frame fell one count short, the case R2 of the design review warns about. The core went back to the L = 1 cascodes of commit e882a13.

# Conveyor mirror cascode bias

A wide-swing mirror with a fixed cascode gate (VCASP) cannot cover 100 nA to 11 uA. With
W/L = 8 lvt mains, Vsg runs from 0.20 V (ff, 70 C, 100 nA) to 0.82 V (ss, 0 C, 11 uA), and
no single VCASP keeps both the mains and the diode-side cascode saturated at both ends.
The core therefore uses self-cascodes (cascode gates on the mirror gate G, W/L 37 times
that of the mains), and VCASP is not used; the port was removed when the core was
drawn (see the note on the floating VCASP).

The first self-cascodes (W/L 171, L = 0.35) gave a systematic copy error of +0.5% at tt and
+1.7% at ff_hot, 100 nA (ideal-amplifier DC sweep). The copy cascode drain sits at SUM
(about 0.9 V) while the diode cascode drain sits at G (up to 1.7 V), and the DIBL of a
short lvt cascode (66 mV/V at L = 0.35) moved the main drains apart by 32 mV. Cascodes
of L = 1 (22 mV/V) with mains of W/L = 4 at L = 7 bring this to 0.05 to 0.2% at tt and
up to 0.4% at ff_hot, 100 nA. Longer cascodes raise the lvt threshold and push the mains
into triode at low current, which was worse.

When the core was drawn, the copy at 10 uA and at ff_hot, 100 nA still missed the budget's mirror and switch terms. Longer cascodes meet the 100 nA term but load G with more gate than the 100 nA wake allows (notes "Core copy", first to third attempt), so the L = 1 cascodes stay.

# Core copy: third attempt, standard-Vt cascodes

A self-cascode whose upper device has the higher threshold gives the lower device that difference as extra Vsd, which would lift the mains out of triode and make their current insensitive to the cascodes' DIBL. We tried the first attempt's cascodes (W 150, L 2) as pfet_01v8 over the lvt mains.

On the schematic (scratch copy of commit e882a13 with this core, `signoff sim signoff/conveyor_core.toml blk_core --schematic`) the copy reads -0.131, -0.202 and -0.050% at 10 uA (tt, ss_cold, ff_hot) and 0.310, 0.048 and 0.584% at 100 nA, worse than the first attempt at every point but ff_hot and 10 uA. The composite device needs more Vsg, so G sits lower and the copy cascode's drain at SUM now lies above G at 10 uA, which moves the 10 uA error negative, while at 100 nA and ff_hot the standard device enters weak inversion with a steeper DIBL. The block's hand-over charge also rose to 7.9 pC at ss_cold and 10 uA (0.15 pC before), because G had to fall further at the hand-over. The attempt was not kept.

Both copy rows are therefore out of reach with this core under the gate budget of the 100 nA wake. Every change that lowers the cascodes' DIBL adds gate area on G, which the first frame after a wake at 100 nA cannot afford, and a change of threshold moves G against SUM by more than it saves. What would meet both rows is a copy whose cascode drain follows G, for example a regulated cascode on the copy side with an amplifier of its own, which costs current and a loop to stabilise at every corner. The rows stand in signoff/pending with the drawn core's figures, and the conversion rows that they feed are met with it.

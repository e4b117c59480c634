# Core copy: second attempt, long and wide cascodes

The error scales with the cascodes' DIBL (gds/gm) and with how deep in triode the mains sit (first attempt), so we tried cascodes of W 300 and L 4 each, at the same W/L ratio as the drawn core but four times its length.

The DC sweep of the first attempt (scratch deck, commit e882a13) gave -0.066, +0.020 and +0.081% at 10 uA (ss_cold, tt, ff_hot). The transient block run on the schematic (scratch copy of commit e882a13 with this core, `signoff sim signoff/conveyor_core.toml blk_core --schematic`) reads 0.042, -0.055 and +0.113% at 10 uA (tt, ss_cold, ff_hot) and 0.068, 0.061 and 0.124% at 100 nA. The switches add about 0.03% at ff_hot, so the 10 uA row still misses there, while the 100 nA row is met.

The price is 4800 um² of cascode gate on the mirror's gate line, sixteen times the drawn core's and about 27 pF, where the design review's wake case at 100 nA allows the gate node 5 pF (R2). The first attempt, with a quarter of that area, already cost a count in the first frame at 100 nA, so this one was not carried into the whole channel.

# Core: the copy with SUM where the channel holds it

blk_core used to hold SUM at AVDD/2 from an ideal source. In the channel OTA1's follower level puts SUM 13.7 mV above VCM, and VCM sits 1.6 mV below AVDD/2 (tt, from the bias block), so the bench had SUM about 12 mV low. The bench now takes SUM from the integrator held in reset, with IB1 and VCM from the bias block, and prints SUM's mean level over the measured span as sum_mv. Holding the integrator in reset keeps OTA1 at the same input level as in the channel while the copy flows into it. Left integrating, Cf would run VOUT into a rail within one 10 uA window, since no reference periods balance the copy in this bench. The run time did not change (45 to 60 s a point).

| Point | Corner | copy_err_pct, ideal SUM | copy_err_pct, integrator | sum_mv |
|---|---|---|---|---|
| 10 uA, M = 32 | tt | 0.091 | 0.042 | 12.1 |
| 10 uA, M = 1 | tt | 0.075 | 0.058 | 13.1 |
| 100 nA, M = 1 | tt | 0.220 | 0.215 | 12.1 |
| 10 uA, M = 32 | ss_cold | -0.235 | -0.297 | |
| 10 uA, M = 32 | ff_hot | 0.306 | 0.264 | |
| 100 nA, M = 1 | ff_hot | 0.415 | 0.410 | |

The runs are `signoff sim` of blk_core with the extracted core, outside CI, on the working tree that became commit bf8fe36 but before OTA1's INN was widened (design note "Bias: the comparator's kick on VCM took a count from every frame"), which lifted SUM by about 7 mV more. The README gives the copy rows from the CI run. The ideal-SUM figures at ss_cold and ff_hot come from scratch copies of the same decks with the old source put back. The other figures barely moved, except qmiss_pc at 10 uA and M = 1 (-3.13 to -2.19 pC) and win_err_pct at M = 32 (0.0135 to 0.0123%). core_copy_10u still misses at ss_cold and ff_hot, and at ss_cold by more than before.

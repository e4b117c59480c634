# Model: full linearity over every range

The model bench judges its worst error on a grid of 20 points a decade. The longer record runs the model on 100 points a decade, every M over its range-rule band, from the parameters that the model bench wrote at each corner in the signoff run of the clean-clone CI of commit 5422bc4:

    python3 model/sweep.py <run>/spec/model/CORNER/parameters.json build/model/linearity_CORNER.csv

(`make model-sweep CORNER=...` makes a model run of its own first and then the same sweep.) Each row gives the band, the largest distance of N from 256·Iin/(M·Iref) in counts, the largest nominal error of the first frame (the frame as the model runs it, no offsets, no starting charge), the worst error without noise (reset level at ±3 sigma of the budget's offset, the starting-charge bound of either sign) and the worst with the noise estimate at 3 sigma. Errors are in % of reading.

| Corner | M | Band (uA) | Code error (counts) | Nominal (%) | Worst without noise (%) | Worst with noise (%) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.1 to 0.309 | 1.14 | 0.80 | 2.52 | 9.10 |
| tt | 2 | 0.316 to 0.617 | 0.90 | 0.74 | 1.73 | 6.02 |
| tt | 4 | 0.631 to 1.26 | 0.96 | 0.54 | 1.41 | 9.60 |
| tt | 8 | 1.29 to 2.51 | 0.66 | 0.39 | 1.22 | 9.99 |
| tt | 16 | 2.57 to 5.01 | 0.57 | 0.43 | 1.28 | 8.88 |
| tt | 32 | 5.13 to 10 | 0.79 | 0.49 | 1.43 | 7.17 |
| ss_cold | 1 | 0.1 to 0.309 | 1.45 | 0.82 | 3.03 | 9.87 |
| ss_cold | 2 | 0.316 to 0.617 | 0.97 | 0.56 | 1.73 | 5.95 |
| ss_cold | 4 | 0.631 to 1.26 | 1.20 | 0.52 | 1.32 | 9.21 |
| ss_cold | 8 | 1.29 to 2.51 | 1.02 | 0.51 | 1.27 | 10.00 |
| ss_cold | 16 | 2.57 to 5.01 | 1.20 | 0.68 | 1.52 | 8.92 |
| ss_cold | 32 | 5.13 to 10 | 1.37 | 0.80 | 1.63 | 7.50 |
| ff_hot | 1 | 0.1 to 0.309 | 1.14 | 0.80 | 2.47 | 8.18 |
| ff_hot | 2 | 0.316 to 0.617 | 0.96 | 0.74 | 1.73 | 5.98 |
| ff_hot | 4 | 0.631 to 1.26 | 0.75 | 0.54 | 1.41 | 9.56 |
| ff_hot | 8 | 1.29 to 2.51 | 0.63 | 0.45 | 1.22 | 10.09 |
| ff_hot | 16 | 2.57 to 5.01 | 0.50 | 0.42 | 1.27 | 9.14 |
| ff_hot | 32 | 5.13 to 10 | 0.47 | 0.36 | 1.28 | 7.37 |

Without noise every band stays under 3% except M = 1 at ss_cold, where the finer grid finds 3.03% at a point between those of the bench's grid (2.93% there). That miss is recorded here and counts against model_range with the rest. With the noise at 3 sigma every band misses, by the most at the bottom of the M = 8 band, which is why model_range stands in signoff/pending (design notes "Model noise", first to third attempt).

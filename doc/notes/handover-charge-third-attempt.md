# Hand-over charge at 10 uA: third attempt, park switch as a transmission gate

The park switch became a transmission gate, with a half-size dummy of each polarity on GATE that takes back the charge it leaves there as it opens. GATE now follows PK at every corner. With `signoff sim ... convert --corner C` at 10 uA and M = 32 on commit d450300 the charge at the first integration clock was 3.01 pC at tt, 2.93 pC at ss_cold and 2.92 pC at ff_hot, and the full run of commit 35f4894 gave 2.92 to 3.01 pC again, against 2.5 pC.

What is left does not come from the park. In power-down the strong tie carries the whole sensor current into the VWE line, so WE sits I·(R_tie + R_line) below VWE and the double layer holds that. When Mf's park current starts, about 2 us after PD falls as the biases come up, the line carries only the difference and the double layer recovers through Rs + R_tie + R_line with about 11 us. About 15 us later, at the first integration clock,

Q0 ≈ I·(R_tie + R_line)·Cdl·exp(−Δt/((Rs + R_tie + R_line)·Cdl)) ≈ 10 uA · 10 ohm · 100 nF · 0.27 ≈ 2.7 pC

remains. The specification has the sensor current flow into the VWE line in power-down, so the first factor stays, and the park cannot start before the biases. A later first integration clock would give the double layer more time, but edge 10 comes up to 20 us after PD falls, which is the wake-time limit itself. The row stands as out of reach. The conversion rows are met with this charge, because the windows of a 10 uA frame count it about 5.8 times against 5120 pC, 0.34%.

# Conveyor: noise in a frame

ngspice has no periodic noise analysis and its devices are silent in transient runs, so the conveyor's noise in a frame is an estimate. noise_conveyor runs `.noise` on the voltage across the sensor's double layer with the correction held, and benches/noise.py weights that spectrum by what a frame counts: the copy integrates the pin current through the windows, and the pin current's noise is Cdl·dV/dt, so a frame counts M·Cdl times the sum over its windows of the change of that voltage across each window.

| Corner | iin (M) | noise_pct, 1 sigma | vn_uv, 1 Hz to 100 kHz |
|---|---|---|---|
| tt | 100 nA (1) | 2.26 | 8.77 |
| tt | 10 uA (32) | 1.08 | 9.23 |
| ss_cold | 100 nA (1) | 2.32 | 9.12 |
| ss_cold | 10 uA (32) | 1.07 | 9.99 |
| ff_hot | 100 nA (1) | 1.94 | 7.56 |
| ff_hot | 10 uA (32) | 1.15 | 8.86 |

These come from `signoff sim signoff/lagless_amp_adc.toml noise_conveyor --corner C --at iin=100n,10u` on commit d450300, the conveyor with its park level set by the range, the park switch as a transmission gate and the nulling pair in weak inversion.

The error budget allows 0.3% at 1 sigma. Between 3 and 10 kHz the voltage across the double layer sits at 54 to 62 nV/rtHz at 100 nA in the tt run, twice the 30 nV/rtHz the budget assumed. Between 2 and 100 kHz, where a frame counts most, a scratch copy of the tt run that printed each device's total (`print all` in the noise2 plot, not kept) gave the input pair 42% of the variance across the double layer at 100 nA and 43% at 10 uA, the folding sinks 44% and 42%, the lvt loads 11% and 12%, and the nulling pair 2%.

We did not narrow the 100 nA loop. A lag-lead at GATE that brings its crossover from 20 kHz down to about 1 kHz needs a series resistor near 15 Mohm and a capacitor near 35 pF, and the capacitor then has to follow every move of GATE through that resistor, which leaves WE tens of microvolts off for half a millisecond after each hand-over at the higher currents. The estimate stays open in signoff/pending, and it goes into the model with its 3 sigma.

The kit's poly resistors do show their thermal noise in `.noise`: OTA2's 72 kohm zero resistor gives 34.7 nV/rtHz on its own, exactly sqrt(4kTR). The bench prints its share across the double layer as rz_thermal_nv, 186 nV rms at 100 nA and 212 nV rms at 10 uA at tt in the runs above.

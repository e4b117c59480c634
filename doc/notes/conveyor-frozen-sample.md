# Conveyor: the frozen auto-zero sample

When AZ_N rises, the correction on OTA2's storage capacitor stops following the auto-zero loop and keeps the noise it carried at that instant. WE then steps by that sample over the nulling ratio at the hand-over. Transient runs are noiseless, so zero_noise estimates it from `.noise` in the auto-zero state (tie closed, Mf parked, integrator in reset).

We take the noise of v(CAZ, VWE) and not of v(NG, VWE). Once the hold switch opens no current flows in the 70 kohm zero resistor, and NG settles onto the 10 pF at CAZ, so the part of NG that is the auxiliary pair's current and the resistor's own thermal noise across the resistor is not held. NG reads 2.3 to 4.5 mV rms against 0.86 to 1.08 mV at CAZ. The nulling ratio comes from two operating points with ±20 uA through the strong tie, whose drop (about ±110 uV) is a true input offset because OTA2's inputs are WE and VWE themselves. A scratch copy with a ±50 uV source in series with OTA2's WE input, as blk_ota2 forces its offsets, gave 25.73 against 25.74 at tt and 100 nA.

| Corner | 100 nA (M = 1) | 1 uA (M = 4) | 1.29 uA (M = 8) | 10 uA (M = 32) | Nulling ratio |
|---|---|---|---|---|---|
| tt | 36.4 | 36.2 | 36.1 | 35.8 | 25.7 |
| ss_cold | 30.1 | 29.4 | 28.7 | 27.3 | 31.5 |
| ff_hot | 46.8 | 46.9 | 46.9 | 46.7 | 23.1 |

The table gives frozen_uv (uV rms at WE) from `signoff sim signoff/lagless_amp_adc.toml zero_noise --corner C --at iin=I --at m=M`, run outside CI on the working tree that became commit bf8fe36 (the conveyor is that of commit a3abc65). The model bench repeats the four currents at every corner in CI, and the README gives those figures. The integral has stopped growing by 10 MHz (937.36 uV at CAZ up to 10 MHz, 937.38 up to 100 MHz, tt and 100 nA), and the noise below 1 kHz adds about 110 uV of it in quadrature.

The budget is 6 uV rms at WE at every corner (architecture, Noise), so this conveyor misses it by six to eight times. Its OTA2 has near 60 nV/rtHz at the input, and the single auto-zero phase holds a sample as wide as its own loop. The fix is the quiet conveyor of the architecture: OTA2 near 20 nV/rtHz and a fine phase of at least 6 us that averages the noise before the hold. The zero_noise rows come with it.

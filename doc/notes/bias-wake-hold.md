# Bias: the NREF filter through the wake

The reference copy has no current in power-down, and when DUMP comes up at wake its devices leave triode and give back channel charge to NREF. NREF rose by 52 mV and fell back over a few microseconds, but the bias block's 10 us filter took that kick in and released it over about 100 us, so IB2 moved by a few percent long after the hand-over. OTA2 tracked that while auto-zeroing and drifted after the hold. In blk_ota2 the offset left at WE with +2 and -2 mV forced was 8 to 11 uV at the three corners, and the correction was still moving by more than 5 uV 20 us after PD fell (tt).

The filter's input is now cut off NREF while BIAS_HOLD is high, from the release of power-down until the first reset clock. NREF sits at its working level in power-down (888.8 mV at tt against 888.9 mV awake), and the filter follows it there, so the held value is already right. The controller drives BIAS_HOLD, low in its power-down state, so the convert bench, which starts from RESET_N with PD low, solves its operating point with the filter on NREF.

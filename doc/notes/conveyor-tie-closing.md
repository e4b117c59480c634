# Conveyor: WE at power-down entry

The first wake runs with the auto-zeroed OTA2 gave we_deviation = 8.87 mV at tt and 10 uA. The peak was a pulse of a few nanoseconds at the moment PD rose again to cut the third frame, not the wake. The strong tie closed in about a nanosecond, and its gate swing coupled through the gate capacitance of its ten 20/0.15 um devices into WE. Its pull-up is now a 0.42/4 um device, so the tie closes over tens of nanoseconds, as it already opened. The same scratch run then peaked at -2.3 mV at power-down entry.

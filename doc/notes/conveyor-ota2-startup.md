# Conveyor: OTA2's start after power-down

OTA2 is sized for start-up and noise now that its offset is zeroed at every wake. Every bias line is small or driven, and nothing in it starts from the wrong end. In blk_ota2 at tt its output stage carries current about 2.5 us after PD falls.

The figures come from scratch decks on conveyor_amp as it stood at each step (tt, PD falling at 5 us), which were not kept.

## Folding nodes in power-down

Left floating in power-down, F1 and F2 sat at the tail's level (1.4 V at tt). At wake the tail came up before the sinks and the input pair, 720 um2 a side, stayed in triode until the sinks had pulled its whole channel charge out of F1 and F2. OTA2's output did not leave its rail until 5 us after PD fell. F1 and F2 are now held at VSS in power-down.

## Sink gate NB

The folding sinks need area for offset (90 um2 each), and their gate line NB carries about 1.5 pF. Fed with 175 nA, NB took 3 to 4 us to come up. A diode fed with half a sink's current settled in about 2 us but cost 0.5 uA. NB is now driven by a source follower from a one-unit reference stack whose replica matches the follower, and it is up within a microsecond of IB2.

## Tail after the sinks

Even with NB fast, the tail on the IB2 line came up first and pushed F1 and F2 up to its own level again. The tail's line PT is now fed from NB, so the tail cannot lead the sinks.

## Load gate X1

X1 is held high in power-down. Held low, the loads started fully on and OUT ran to AVDD while the rest of OTA2 started, and the auxiliary pair's tail, which is mirrored from X1, started fully on too.

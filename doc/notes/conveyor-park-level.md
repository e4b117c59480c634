# Conveyor: park level and the hand-over

While RUN is low, Mf's gate is held on a replica of Mf (an eighth of its W/L) fed so that Mf carries about the sensor current that the frame's range implies. The controller passes the range on PARK1 to PARK3 from the M pins it has synchronised.

| M of the range | PARK pin | Mf's park current (tt, ss_cold, ff_hot) |
|---|---|---|
| 1 | none | 109, 125, 123 nA |
| 2, 4 | PARK1 | 0.78, 0.97, 0.68 uA |
| 8, 16 | PARK2 | 2.4, 3.4, 1.8 uA |
| 32 | PARK3 | 8.8, 10.6, 7.0 uA |

The currents come from a DC scratch deck with the replica, its feeds and a copy of Mf with its drain at 1.2 V, which was not kept.

## Why the park follows the range

With one park level near 100 nA, the first frame at 10 uA and M = 32 started with 6.7 pC on the double layer, and at 1 uA and M = 4 with 2.6 pC, against budgets of 2.5 and 1 pC (`signoff sim ... convert --corner tt` on commit a68fe10, first frame, q0_pc). Two things put it there:
- OTA2 has to move GATE by nUt·ln(I/Ipark) at the hand-over, driven only by the sag at WE. The charge the sag takes from the double layer is about C_gate·ΔV_gate/(gm·Rs), independent of the current, about 6 pC for 100 nA to 10 uA;
- until the hand-over the VWE line carries the sensor current less Mf's, and its own 5 ohm and the tie drop WE by 100 uV at 10 uA. When Mf takes over, WE steps up and the double layer follows with Rs·Cdl.
A park near the sensor's current removes most of both. At 10 uA the second term is now an 88 uV step when the park current starts, about 2 us after PD falls, and 30% of it is still on the double layer at the first integration clock. The same runs on commit 523ac46 gave q0_pc = -3.0 pC at 10 uA, -0.65 pC at 1 uA and 0.14 pC at 100 nA at tt. The rows handover_charge_1u and _100n hold q0 to its budget at every corner (0.64 and 0.18 pC at worst in the full run on commit 3443d69). handover_charge_10u does not, and stays open in signoff/pending.

## The 10 uA charge

Three attempts at the 10 uA charge are recorded on their own: "Hand-over charge at 10 uA: first attempt, one park level", "second attempt, park level from the range" and "third attempt, park switch as a transmission gate". The last leaves 2.92 to 3.01 pC against 2.5 pC, within 0.3 pC of a floor of about 2.7 pC that the strong tie and the VWE line set in power-down, and the row stands as out of reach.

## Releasing the park

Three faults showed at the hand-over, each seen at 10 uA in a scratch copy of the wake sequence:
- the park switch opened on the same edge on which the feed was cut and PK shorted to WE, so PK fell through the still-conducting switch and pulled GATE down by 49 mV. The feed is now cut about 25 ns later, from a starved inverter, once the switch is open;
- that delayed edge was slow, so the feed's pass gate and its pull-up conducted together for tens of ns and pulled the IB2 line to 1.97 V, which stopped OTA2 and set the conveyor ringing for 2 us. The delayed edge is squared up again before it reaches them;
- PK shorted to WE still pulled GATE down by 31 mV through the gate capacitance of the auxiliary pair, which has PK on one input and OUT on the other. PK is no longer shorted. It sinks onto WE through the replica once the feed is cut.
The park switch is a transmission gate, and a half-size dummy of each polarity on GATE takes back the charge the switch leaves there.

# Hand-over charge at 10 uA: second attempt, park level from the range

The controller passes the frame's range from its synchronised M pins on PARK1 to PARK3, and the park replica (an eighth of Mf's W/L) is fed 12.5 nA plus 60, 300 or 1700 nA by level, so that Mf idles at 0.8 to 10 uA for the higher ranges. OTA2 then has little gate swing to make at the hand-over, and the VWE line carries only the difference while the tie holds WE. The feeds sit behind standard-Vt switches that are on only while parked, the park switch was an NMOS with a half-size dummy, and its feed was cut by a delayed RUN edge.

In the full signoff run of commit 3443d69 the charge at the first integration clock was 0.64 pC at 1 uA and 0.18 pC at 100 nA, both within budget, and 2.93 to 3.94 pC at 10 uA over tt, ss_cold and ff_hot against 2.5 pC. The worst was ss_cold, where the park node PK reaches 1.15 V at 10 uA, and the NMOS switch alone left GATE about 100 mV below PK, so Mf idled well under the sensor current.

The fix tried next was a transmission-gate park switch (third attempt).

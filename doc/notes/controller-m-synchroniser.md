# Controller: M synchroniser settling on a third value

The logic bench changes the M pins around the edge that latches M, with the three bits changing a fraction of a nanosecond apart, as a host's pins or a metastable first flop can. With each bit of the two-flop synchroniser settling on its own, a change caught at that edge handed the latch a word that was neither the old M nor the new one for one clock. A change from 3 to 4 with its rising bits first read 7 and ran the frame at M = 32, and falling first it read 0 and ran M = 1; 1 to 2 and 5 to 2 read 0, and 2 to 1 read 3. RANGE then named that third M, so N and RANGE agreed with each other and not with the pins. The bench counted 7 such frames in its first run, on the controller of commit e882a13 (`python3 tb/logic.py`, failures = 7).

The controller now takes M for a frame only from a word that two successive synchroniser samples agree on (m_stable), which adds one clock between the pins and the latch. Mf's park level still follows the synchroniser directly: with the agreement it came one clock later after RESET_N, and the first frame at 10 uA and M = 32 started with 3.47 pC on the double layer instead of 3.13 pC (convert at tt, `--at iin=10u --at m=32`, on the working tree of commit e80e328 with each version of the change), because OTA2's zero had one clock less at the new park level. A mixed word while M changes moves the park for one clock only, and the wake's zero follows it. The bench reads failures = 0 with both changes.

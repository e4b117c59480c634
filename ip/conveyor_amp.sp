* conveyor amplifier: auto-zeroed OTA2, Mf park and the WE ties

* OTA2, a folded cascode with a nulling pair that holds its correction on CAZ.
* While AZ_N is low, OUT is parted from GATE and an auxiliary pair integrates OUT
* against the park voltage PK onto CAZ, so the loop settles with OUT at PK and the
* offset cancelled where the tie holds WE. Until ZERO_N rises, CAZ sits on VWE.
.subckt ota2 AVDD VSS VWE WE GATE PK IB2 AZ_N ZERO_N PD

* control inverters
xpdp PDN PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn PDN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazp AZ AZ_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xazn AZ AZ_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzp ZERO ZERO_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xzn ZERO ZERO_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS bias line on the IB2 sink, lvt W/L 1 units of 175 nA
* lvt units swing the line by only 0.6 V at wake, and L = 2 keeps the tail's current
* close to its ratio over the tail's voltage range.
xpb IB2 IB2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbo IB2 PDN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, ten units (1.75 uA) for gm and noise
* The tail line PT is fed from NB, so the tail never comes up ahead of the sinks. When it
* did, it pushed F1 and F2 up to its own level and left the input pair in triode.
xpt PT PT AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptn PT NB PTA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptm PTA NB PTB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptk PTB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpto PT PDN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1 TAIL PT AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 TAIL PT AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 TAIL PT AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 TAIL PT AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 TAIL PT AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 720 um2 a side in weak inversion, about 0.4 mV sigma
xi1a F1 VWE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xi2a F2 WE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xi2b F2 WE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xi1b F1 VWE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* nulling pair, 44 nA in weak inversion, like the main pair
* Its gm then follows the bias current as the main pair's does, so a slow drift of IB2
* after wake does not move the held correction. The correction is NG against NGR, a
* second held node matched to the storage node (below). Full steering moves the input by
* 8 to 11 mV; the matched hold, not the pair's range, bounds where a held correction ends.
xtn TN IB2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna F1 NG TN TN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb F2 NGR TN TN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding sinks, about 0.95 uA, 90 um2 each and W/L 1/22 for offset
xs1a F1 NB S1A VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b S1A NB S1B VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1c S1B NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2a F2 NB S2A VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b S2A NB S2B VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2c S2B NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes, L = 2 for gain
xnc1 X1 NCB F1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2 OUT NCB F2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1 X1 PCB P1 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2 OUT PCB P2 AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load mirror, lvt W/L 1/4, 64 um2 each for offset
xpl1 P1 X1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 P2 X1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding nodes held low and the load gate high in power-down
* Left floating, F1 and F2 sit at the tail's level, and at wake the sinks must first pull
* the input pair's whole triode channel out of them, which took several microseconds.
* X1 high keeps the loads, and the auxiliary pair's tail, off until the cascodes carry
* current.
xf1o F1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2o F2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xx1o X1 PDN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sink gate NB, driven by a follower from a matched reference stack
* NB carries about 1.5 pF of sink gates. A plain diode fed with half a sink's current
* took three to four microseconds to bring it up after PD fell; the follower charges it
* with its full overdrive and then holds it with its own gm. NBR is a one-unit diode
* of sink density, and the replica XFR in the stack above it matches the follower, whose
* own one-unit load on NB carries the same current.
xfg NG1 IB2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfr NG1 NG1 NBR NBR sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdra NBR NBR NRA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrb NRA NBR NRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrc NRB NBR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xff AVDD NG1 NB NB sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfla NB NB NLA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xflb NLA NB NLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xflc NLB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbo NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xngo NG1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NMOS cascode gate, two stacked diodes on two units
xfc1 NCB IB2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc2 NCB IB2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn1 NCB NCB NCM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbo NCB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS cascode gate, lvt diode on a two-unit sink
xcp1 PCB PCB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp2 PCB NB PCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp3 PCA NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.122 as=0.122 pd=1.42 ps=1.42

* auxiliary transconductor, OUT against PK, with its tail on the load gate X1
* Tying the tail to X1 keeps the pair off until OTA2's output stage is up, so it does not
* integrate OUT's start-up swing onto CAZ. Its output sinks current while OUT sits above
* PK, which lowers the correction.
xat AT X1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 AD PK AT AT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 AO OUT AT AT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xal1 AD AD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xal2 AO AD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUT held within about 0.2 V of PK while auto-zeroing
* Without it OUT runs to a rail whenever the correction is more than a few tenths of a
* millivolt off, the auxiliary pair saturates, and the slow return from the rail made
* the zero overshoot by about 1 mV at the input. Each clamp device has its body on its
* gate, so it turns on sharply, and it carries nothing at the null, where OUT and PK
* differ by the auxiliary pair's offset only.
xkp OUT AZ KD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkd1 KD KD PK KD sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd2 PK PK KD PK sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switch as a tee, whose middle goes to VWE while held
* The switch next to NG then has only the correction across it.
xh1 AO AZ HM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2 HM AZ NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3 HM AZ_N VWE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* storage: 15 pF (tt) on VWE behind a 70 kohm zero resistor
* The resistor puts the zero of the auto-zero loop near 1e6 rad/s, below its
* crossover.
xrz NG CAZ VSS sky130_fd_pr__res_high_po_0p35 l=72
xcaz CAZ VWE sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* CAZ shorted to the nulling reference until ZERO_N rises
xcs CAZ ZERO VWE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nulling reference NGR, held on VWE with the correction and left floating beside it
* Once AZ_N rises, NG and NGR have no DC path and their junctions leak. NGR carries as many
* NMOS diffusions of the same size as NG and CAZ do (four), the same capacitor and the same
* leak device, so both walk together and the difference, the correction, stays. Its own
* kT/C (17 uV) is under 1 uV at WE.
xr2 NGR AZ VWE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs NGR ZERO VWE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcazr NGR VWE sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* half-size dummy on NGR, which takes back the charge xr2 leaves there as it opens. NG's
* switch xh2 sits in the tee and leaves little on NG; without the dummy, xr2's charge moved
* the held correction by about 2 uV at WE, and 0.2 pC more reached the double layer.
* xcd, off, gives CAZ the dummy's two diffusions, so that the leakage stays matched.
xrdm NGR AZ_N NGR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcd CAZ VSS CAZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* leak devices, P+ diffusions in an N-well on AVDD (gate, source and drain on the node, so
* junctions only), W = 8 for about four times the leakage of the four NMOS diffusions on each
* node at every corner, so that both nodes walk up, about 60 mV/s at ff_hot. They sit on
* CAZ, behind the zero resistor, so that NG's own capacitance at the hold stays as it was.
* Walking down, the nulling pair's gates would reach its drains' level (F1 and F2, near
* 0.6 V), and the pair in triode would short F1 to F2. Walking up, it stays in saturation
* until its tail leaves it and then steers less and less, so a correction held however
* long the channel stays awake ends at none, and WE at OTA2's raw offset.
xlk CAZ CAZ CAZ AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlkr NGR NGR NGR AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output switch, closed once the correction is held
xson OUT AZ_N GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsop OUT AZ GATE AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire load estimates
cw_out OUT VSS 5f
cw_ng NG VSS 5f
cw_ngr NGR VSS 5f
cw_f1 F1 VSS 5f
cw_f2 F2 VSS 5f

.ends ota2


* Mf park while RUN is low. GATE is held on a replica of Mf at an eighth of its W/L, fed
* so that Mf idles near the sensor current that the range M of the coming frame implies:
* 100 nA at M = 1, 0.8 uA at M = 2 and 4, 2.4 uA at M = 8 and 16 and 8.5 uA at M = 32.
* OTA2 then has little gate swing to make at the hand-over, and the VWE line carries
* little current while the tie holds WE. The feeds come from IB2, so GATE rests at WE
* (Mf off) in power-down.
.subckt conveyor_park AVDD VSS WE GATE PK IB2 RUN PARK1 PARK2 PARK3
xrn RUNN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp RUNN RUN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrep PK PK WE WE sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* park switch, a transmission gate because PK reaches 1.15 V at 10 uA and ss_cold, where an
* NMOS switch alone left GATE 100 mV below PK
xcl GATE RUNN PK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclp GATE RUN PK AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* half-size dummies on GATE, which take back the charge the park switch leaves there as
* it opens; without them GATE fell by about 10 mV at the hand-over
xcld GATE RUN GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclpd GATE RUNN GATE AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* feeds, 12.5 nA and 60, 300 or 1700 nA more by level, each behind a switch that is on
* only while parked
* With their gates at AVDD the lvt feeds still leak, tens of nA at ff_hot for the largest,
* and all of it reaches WE past Mf, so it never reaches the copy. The switches are
* standard-Vt and long enough to leak little.
xpk0 PK PKG S0 S0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps0 S0 PB0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpk1 PK PKG S1 S1 sky130_fd_pr__pfet_01v8_lvt w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
xps1 S1 PB1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpk2 PK PKG S2 S2 sky130_fd_pr__pfet_01v8_lvt w=3.4 l=2 ad=0.986 as=0.986 pd=7.38 ps=7.38
xps2 S2 PB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpk3 PK PKG S3 S3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xps3 S3 PB3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* switch gates, low while parked at that level
* Static logic here is 0.5 um long, because minimum-length gates leak tens of nA at ff_hot.
xpb0p PB0 RUNDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb0n PB0 RUNDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb1a PB1 PARK1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb1b PB1 RUNDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb1c PB1 PARK1 PN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb1d PN1 RUNDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb2a PB2 PARK2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2b PB2 RUNDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2c PB2 PARK2 PN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb2d PN2 RUNDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb3a PB3 PARK3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb3b PB3 RUNDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb3c PB3 PARK3 PN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb3d PN3 RUNDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Feed off while RUN is high, its gate taken to AVDD, some tens of ns after RUN rises,
* once the park switch is open. A series switch in the drain instead leaked 5 nA into WE
* at ff_hot (current that bypasses Mf and never reaches the copy). Cut at once, the feed
* let PK fall towards WE while the switch still conducted, and GATE fell by about 50 mV.
* PK is then left to sink slowly onto WE through the replica; shorting it there pulled
* GATE down by 30 mV through the auxiliary pair's gate capacitance.
xpgn IB2 RUNDB PKG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpgp IB2 RUND PKG AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpgu PKG RUNDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delayed RUN, about 25 ns late on its rising edge from a starved pull-down into a gate
* capacitor, and squared up again so the feed's pass gate and pull-up switch cleanly
xrd1n RUNDN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrd1p RUNDN RUN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdc VSS RUNDN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2n RUND RUNDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrd2p RUND RUNDN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrd3n RUNDB RUND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrd3p RUNDB RUND AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

cw_pk PK VSS 5f
.ends conveyor_park


.subckt conveyor_ties AVDD VSS WE VWE TIE_N WEAK

* strong tie, about 5 ohm, closed while TIE_N is low. The long pull-down opens it
* over about 100 ns, which keeps its channel charge from kicking the WE pin.
xtn TIEG TIE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp TIEG TIE_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt4 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt5 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt6 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt7 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt8 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt9 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt10 WE TIEG VWE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* weak tie, about 2.5 Mohm; W=0.42 at L=20 gives NaN in the ss model
xwn WEAKN WEAK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp WEAKN WEAK AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwn2 WEAKG WEAKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp2 WEAKG WEAKN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw1 WE WEAKG W1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw2 W1 WEAKG W2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw3 W2 WEAKG W3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw4 W3 WEAKG W4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw5 W4 WEAKG W5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw6 W5 WEAKG W6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw7 W6 WEAKG W7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw8 W7 WEAKG VWE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends conveyor_ties


.subckt conveyor_amp AVDD VSS WE VWE GATE IB2 RUN TIE_N WEAK AZ_N ZERO_N PD PARK1 PARK2 PARK3
xota AVDD VSS VWE WE GATE PK IB2 AZ_N ZERO_N PD ota2
xpark AVDD VSS WE GATE PK IB2 RUN PARK1 PARK2 PARK3 conveyor_park
xties AVDD VSS WE VWE TIE_N WEAK conveyor_ties
cw_gate GATE VSS 5f
.ends conveyor_amp

* bias: IB1 and IB2 sinks, VCM divider, DUMP clamp, all off in power-down

.subckt bias AVDD VSS PD HOLD NREF NREFC IB1 IB2 VCM DUMP

* PD inverter
xpi PD_N PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias current from NREF, 175 nA, half the diode's W/L
* Only this small device hangs on NREF. The sinks below hang on local lines
* instead, because their channel charge would kick NREF by tens of mV at every
* wake and the IREF diode needs microseconds to pull it back. The local lines
* need no cascode, so NREFC is not used here.
xs0 PB PD_N X0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm0a X0 NF2 X0A VSS sky130_fd_pr__nfet_01v8 w=0.47 l=18 ad=0.14 as=0.14 pd=1.52 ps=1.52
xm0b X0A NF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=18 ad=0.14 as=0.14 pd=1.52 ps=1.52

* NREF filter, two sections of about 10 us
* The reference copy kicks NREF at every DUMP step and at every wake, and OTA2 turns
* a 0.1 nA step of IB2 into microvolts on WE. NREF runs through power-down, so the
* filter costs no wake time.
xrf1 NRIN NF1 VSS sky130_fd_pr__res_high_po_0p35 l=1100
xcf1 NF1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrf2 NF1 NF2 VSS sky130_fd_pr__res_high_po_0p35 l=1100
xcf2 NF2 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* The filter is cut off NREF while HOLD is high, from the release of power-down until the
* frames run. When the reference copy forms again at wake it kicks NREF by about 50 mV for
* a few microseconds, and through the filter that kick kept IB2 moving by a few percent
* for 100 us, which dragged OTA2's held correction with it. NREF sits at its working level
* in power-down, where the filter follows it, so the held filter is already right.
xhi1 HOLDN HOLD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhi2 HOLDN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgn NREF HOLDN NRIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgp NREF HOLD NRIN AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PMOS line, one 175 nA unit a device, long for matching
xp0 PB PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo PB PD_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpn NB PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up into DUMP, four units
xpu1 DUMP PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2 DUMP PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3 DUMP PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4 DUMP PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS line, same unit
xn0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IB1, two units
xib1a IB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1b IB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IB2, one unit
xib2 IB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM divider
* Two equal lvt diodes, each in its own well tied to its source, split AVDD in
* half. The bottom diode's gate (VG) also biases the clamp follower. They are 4 um wide
* so that VCM's 5 pF charges within a few microseconds of the wake; at 1 um the wake
* was still 2.5 mV short at the first integration clock and OTA2's zero took 0.1 us
* longer at ss_cold. The clamp's copies keep their own widths, since the divider's
* voltages do not change.
xpt TOP PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpu VCM VCM TOP TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl VG VG VCM VCM sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt VG PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnv VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 pF of decoupling, so that the comparator's kick on VCM stays near 5 mV. With 0.3 pF
* VCM swung by 30 mV at every clock edge, which moved the trip point 13 mV down and
* left the reset level 1.25 LSB above it instead of half an LSB.
xcv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* DUMP clamp, a flipped voltage follower
* The follower runs at the current density of the bottom divider diode, from a
* half-size copy of the top one, so DUMP tracks VCM at every corner.
xpc ND VCM TOP TOP sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnd ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf DUMP VG FX DUMP sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfb FX ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo FX PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shunt, wide so FX stays low at 12 uA
xsh DUMP FX VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Miller capacitor across the shunt
* It splits the poles at FX and DUMP. DUMP gets no capacitor of its own, because
* one makes the loop ring at 11 uA.
xcc FX DUMP sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* wire load estimates
cw_fx FX VSS 5f
cw_vg VG VSS 5f
cw_pb PB VSS 5f
cw_nb NB VSS 5f
cw_nd ND VSS 5f

.ends bias

* integrator: two-stage Miller OTA1, 40 pF feedback capacitor and reset switch

.subckt ota1 AVDD VSS INN INP OUT IB

* bias diode on IB1, W/L = 1 so the pin sits 0.6 to 0.7 V below AVDD
xpd IB IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, three diode units for about 1 uA
xpt1 TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2 TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt3 TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 208 and 144 um2 for about 1.3 mV sigma
* INN is 1.44 times wider than INP on purpose, which holds the follower level about
* 21 mV above INP. The comparator's kickback on VOUT raises its trip point by 10 to
* 13 mV against the bias block's stiff VCM, so VOUT after reset sits about half an
* LSB above the trip point and the first decision is D = 0.
xpn DIODE INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58
xpp X1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* mirror load, 4/20 so its gm adds little offset
xna DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb X1 DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, W/L = 2 to sink 12 uA with VOUT near 0.25 V
xno OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load, four units for 1.4 uA
xpl1 OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl3 OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl4 OUT IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor 1.5 pF and its 110 kOhm zero resistor, for 60 deg at ff_hot
xrz X1 RZ VSS sky130_fd_pr__res_high_po_0p35 l=100
xcc RZ OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* wire load estimates
cw_x1 X1 VSS 5f
cw_out OUT VSS 10f

.ends ota1


.subckt integrator AVDD VSS SUM VOUT VCM IB1 RST_N

xota AVDD VSS SUM VCM VOUT IB1 ota1

* feedback capacitor, four plates of 10 pF
xcf1 SUM VOUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcf2 SUM VOUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcf3 SUM VOUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcf4 SUM VOUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* reset switch, 8/0.3, and its inverter
xsw SUM RST VOUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xip RST RST_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates, with the bottom plates of Cf on VOUT
cw_sum SUM VSS 20f
cw_vout VOUT VSS 600f

.ends integrator

* conveyor amplifier: OTA2, Mf park and the WE ties

.subckt conveyor_amp AVDD VSS WE VWE GATE VCASP IB2 RUN TIE_N WEAK AZ_N PD

* bias units from the IB2 sink, W/L 4/2 at 87.5 nA each
xpb1 IB2 IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 IB2 IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 14 units (1.2 uA) for GBW in the 100 nA loop
xpt1 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt3 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt4 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt5 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt6 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt7 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt8 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt9 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt10 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt11 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt12 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt13 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt14 TAIL IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feeds for VBN (2 units) and the NMOS cascode gate (1 unit)
xpn1 NB IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn2 NB IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc NCB IB2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink gate VBN, same stack as the sinks
xnb1 NB NB NB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 NB1 NB NB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 NB2 NB NB3 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 NB3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode gate, two stacked diodes
xcn1 NCB NCB NCM VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate, long lvt diode fed from a VBN sink
xcp1 PCB PCB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp2 PCB NB PC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3 PC1 NB PC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4 PC2 NB PC3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5 PC3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, VWE on the diode side; 4800 um2 per side for offset
xi1a F1 VWE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
xi2a F2 WE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
xi2b F2 WE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
xi1b F1 VWE TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58

* folding sinks, W/L 0.1 keeps their gm low
xs1a F1 NB S1A VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1b S1A NB S1B VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1c S1B NB S1C VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1d S1C NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2a F2 NB S2A VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2b S2A NB S2B VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2c S2B NB S2C VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2d S2C NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes, L = 2 for output resistance
xnc1 X1 NCB F1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 GATE NCB F2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 X1 PCB P1 AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 GATE PCB P2 AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load mirror, lvt W/L 0.15 in two parts for offset and headroom
xpl1a P1 X1 PL1 AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl1b PL1 X1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl2a P2 X1 PL2 AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl2b PL2 X1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Mf park while RUN is low. GATE is held on a quarter-size replica of Mf fed with one
* bias unit, so Mf idles near 0.6 uA and OTA2 has a short way to go at the hand-over.
* Clamping GATE to VSS instead took 6 us at 10 uA and then overshot. The feed comes from
* IB2, so GATE rests at WE (Mf off) in power-down.
xrn RUNN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp RUNN RUN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpk1 PK PKG AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep PK PK WE WE sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl GATE RUNN PK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed off while RUN is high: its gate goes to AVDD and PK is shorted to WE. A series
* switch in the drain instead leaked 5 nA into WE at ff_hot (current that bypasses Mf
* and never reaches the copy), and at L = 1 it left a floating node that slowed the
* ss_cold transients thirty-fold.
xpgn IB2 RUNN PKG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpgp IB2 RUN PKG AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpgu PKG RUNN AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpkw PK RUN WE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* strong tie, about 5 ohm, closed while TIE_N is low. The long pull-down opens it
* over about 100 ns, which keeps its channel charge from kicking the WE pin.
xtn TIEG TIE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp TIEG TIE_N AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* wire load estimates
cw_gate GATE VSS 5f
cw_f2 F2 VSS 5f

.ends conveyor_amp

* conveyor core: Mf, DEM-swapped self-cascode lvt mirror, MOD steering pair

.subckt conveyor_core AVDD VSS WE GATE SUM DUMP MOD DEM

* pass device, lvt W/L 16 for GATE headroom at ss; own p-well (deep n-well), body on WE
xmf G GATE WE WE sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror halves A and B, lvt W/L 4 and 196 um2 each for the DEM residual, ABBA units
xma1 A G AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmb1 B G AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmb2 B G AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xma2 A G AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58

* DEM crossbar (A feeds the diode while DEM is low), W = 1 for little switch charge
xsad A DEMB SD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbc B DEMB SC AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsac A DEMN SC AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbd B DEMN SD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* self-cascodes on the mirror gate, W/L 37x the mains so the mains stay saturated
xcd1 G G SD AVDD sky130_fd_pr__pfet_01v8_lvt w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xcd2 G G SD AVDD sky130_fd_pr__pfet_01v8_lvt w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xcc1 OUT G SC AVDD sky130_fd_pr__pfet_01v8_lvt w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xcc2 OUT G SC AVDD sky130_fd_pr__pfet_01v8_lvt w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* steering pair with half-size dummies, lvt for drive at 0.85 V
xss OUT MODN SUM AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd OUT MODB DUMP AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xds SUM MODB SUM AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd DUMP MODN DUMP AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local drivers. Each pair of switch gates comes from cross-coupled NORs, so the
* incoming switch is on before the outgoing one opens at both edges (plain inverters
* leave one edge of each pair break-before-make).
xmi1 MODI MOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2 MODI MOD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnmna MODN MOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnmnb MODN MODB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpmna mnm MOD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpmnb MODN MODB mnm AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnmba MODB MODI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnmbb MODB MODN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpmba mbm MODI AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpmbb MODB MODN mbm AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdi1 DEMI DEM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi2 DEMI DEM AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndna DEMN DEM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndnb DEMN DEMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdna dnm DEM AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdnb DEMN DEMB dnm AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndba DEMB DEMI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndbb DEMB DEMN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdba dbm DEMI AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdbb DEMB DEMN dbm AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends conveyor_core

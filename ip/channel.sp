* lagless-amp-adc analog channel: conveyor, modulation switch, integrator, comparator, reference, bias

.subckt channel AVDD VSS WE VWE IREF PD CLK TIE_N WEAK RUN AZ_N ZERO_N PARK1 PARK2 PARK3 BIAS_HOLD INT_RST_N MOD DEM CMP_EN D
xamp  AVDD VSS WE VWE GATE IB2 RUN TIE_N WEAK AZ_N ZERO_N PD PARK1 PARK2 PARK3 conveyor_amp
xcore AVDD VSS WE GATE SUM DUMP MOD DEM conveyor_core
xint  AVDD VSS SUM VOUT VCM IB1 INT_RST_N integrator
xcmp  AVDD VSS CLK CMP_EN VOUT VCM D comparator
xref  AVDD VSS IREF SUM DUMP D PD NREF NREFC reference
xbias AVDD VSS PD BIAS_HOLD NREF NREFC IB1 IB2 VCM DUMP bias

* wire estimates between blocks
cw_we WE VSS 60f
cw_gate GATE VSS 20f
cw_sum SUM VSS 60f
cw_dump DUMP VSS 60f
cw_vout VOUT VSS 30f
cw_vcm VCM VSS 40f
cw_d D VSS 30f
cw_nref NREF VSS 30f
cw_ib1 IB1 VSS 30f
cw_ib2 IB2 VSS 30f
.ends

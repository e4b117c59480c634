* lagless-amp-adc macro: analog channel and its conversion controller

* The controller runs as its RTL through d_cosim, built by make into build/cosim.
* Its pins are one vector each way, listed most significant bit first.
.model lagless_controller d_cosim simulation="$ROOT/build/cosim/controller_cosim.so"
.model lagless_logic_in adc_bridge in_low=0.9 in_high=0.9
.model lagless_logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.3n t_fall=0.3n

.subckt lagless_amp_adc AVDD DVDD VSS WE VWE IREF CLK PD RESET_N M0 M1 M2
+ N0 N1 N2 N3 N4 N5 N6 N7 N8 RANGE0 RANGE1 RANGE2 READY
xch AVDD VSS WE VWE IREF PD_CH CLK TIE_N WEAK RUN AZ_N ZERO_N PARK1 PARK2 PARK3 BIAS_HOLD INT_RST_N MOD DEM CMP_EN D channel

* RESET_N powers the channel down as PD does. The gate works from the pins, so the analog
* power-down needs no clock and the operating point is solved in it.
xpd_gate PD RESET_N VSS VSS DVDD DVDD PD_CH sky130_fd_sc_hd__or2b_2

* controller
ain [D M2 M1 M0 PD RESET_N CLK] [d_d m2_d m1_d m0_d pd_d reset_n_d clk_d] lagless_logic_in
actl [d_d m2_d m1_d m0_d pd_d reset_n_d clk_d]
+ [ready_d range2_d range1_d range0_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d
+  bias_hold_d park3_d park2_d park1_d zero_n_d az_n_d cmp_en_d dem_d mod_d int_rst_n_d run_d weak_d tie_n_d] lagless_controller
aout [bias_hold_d park3_d park2_d park1_d zero_n_d az_n_d cmp_en_d dem_d mod_d int_rst_n_d run_d weak_d tie_n_d]
+ [bias_hold_l park3_l park2_l park1_l zero_n_l az_n_l cmp_en_l dem_l mod_l int_rst_n_l run_l weak_l tie_n_l] lagless_logic_out
apins [ready_d range2_d range1_d range0_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+ [READY RANGE2 RANGE1 RANGE0 N8 N7 N6 N5 N4 N3 N2 N1 N0] lagless_logic_out

* output stage of the controller's controls
xdrv_bias_hold bias_hold_l VSS VSS DVDD DVDD BIAS_HOLD sky130_fd_sc_hd__buf_2
xdrv_park1 park1_l VSS VSS DVDD DVDD PARK1 sky130_fd_sc_hd__buf_2
xdrv_park2 park2_l VSS VSS DVDD DVDD PARK2 sky130_fd_sc_hd__buf_2
xdrv_park3 park3_l VSS VSS DVDD DVDD PARK3 sky130_fd_sc_hd__buf_2
xdrv_zero_n zero_n_l VSS VSS DVDD DVDD ZERO_N sky130_fd_sc_hd__buf_2
xdrv_az_n az_n_l VSS VSS DVDD DVDD AZ_N sky130_fd_sc_hd__buf_2
xdrv_cmp_en cmp_en_l VSS VSS DVDD DVDD CMP_EN sky130_fd_sc_hd__buf_2
xdrv_dem dem_l VSS VSS DVDD DVDD DEM sky130_fd_sc_hd__buf_2
xdrv_mod mod_l VSS VSS DVDD DVDD MOD sky130_fd_sc_hd__buf_2
xdrv_int_rst_n int_rst_n_l VSS VSS DVDD DVDD INT_RST_N sky130_fd_sc_hd__buf_2
xdrv_run run_l VSS VSS DVDD DVDD RUN sky130_fd_sc_hd__buf_2
xdrv_weak weak_l VSS VSS DVDD DVDD WEAK sky130_fd_sc_hd__buf_2
xdrv_tie_n tie_n_l VSS VSS DVDD DVDD TIE_N sky130_fd_sc_hd__buf_2
.ends

convert: the first frame of the whole macro after power-on, PD held low

.include benches/macro_bench.sp

.param iin=1u
.param m=0
.csparam tclk={tclk}
.csparam frame_iin={iin}
.csparam frame_dvdd={dvdd}
.csparam frame_mcode={mcode}
.csparam sensor_rs={sensor_rs}
.csparam sensor_cdl={sensor_cdl}

* PD held low. RESET_N rises at t_reset_rise, and from 10 us to 2 us before that the run
* measures the AVDD current that RESET_N alone leaves in power-down.
vpd pd_src 0 0
.param t_reset_rise=16u
.param tstop={t_reset_rise + 536u}
.csparam t_reset_rise={t_reset_rise}
.csparam tstop={tstop}

.control
save v(we) v(far) v(xsensor.x)
save i(vwe_meter) i(vavdd) v(ready) v(xdut.int_rst_n) v(xdut.run) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(r0) v(r1) v(r2)
tran 500n $&tstop
if t_reset_rise > 12u
  let reset_from = 10u
  let reset_to = t_reset_rise - 2u
  meas tran q_reset integ i(vavdd) from=$&reset_from to=$&reset_to
  print reset_from reset_to
end
meas tran t_handover when v(xdut.run)=0.9 rise=1
meas tran t_start1 when v(xdut.int_rst_n)=0.9 rise=1
meas tran t_ready1 when v(ready)=0.9 rise=1
let t_end1 = t_start1 + 256*tclk
let t_read1 = t_ready1 + 0.5u
meas tran q_we1 integ i(vwe_meter) from=$&t_start1 to=$&t_end1
meas tran q_avdd1 integ i(vavdd) from=$&t_start1 to=$&t_end1

* double layer and WE across the frame
let vdl = v(xsensor.x) - v(far)
let vwe = v(we) - v(far)
meas tran vdl_start1 find vdl at=$&t_start1
meas tran vdl_end1 find vdl at=$&t_end1
meas tran vwe_mean1 avg vwe from=$&t_start1 to=$&t_end1

meas tran f1_n0 find v(n0) at=$&t_read1
meas tran f1_n1 find v(n1) at=$&t_read1
meas tran f1_n2 find v(n2) at=$&t_read1
meas tran f1_n3 find v(n3) at=$&t_read1
meas tran f1_n4 find v(n4) at=$&t_read1
meas tran f1_n5 find v(n5) at=$&t_read1
meas tran f1_n6 find v(n6) at=$&t_read1
meas tran f1_n7 find v(n7) at=$&t_read1
meas tran f1_n8 find v(n8) at=$&t_read1
meas tran f1_r0 find v(r0) at=$&t_read1
meas tran f1_r1 find v(r1) at=$&t_read1
meas tran f1_r2 find v(r2) at=$&t_read1
print frame_iin frame_dvdd frame_mcode tclk sensor_rs sensor_cdl
.endc
.end

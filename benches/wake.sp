wake: power-down with current flowing, wake, one or two frames, the next cut short by PD

.include benches/macro_bench.sp

.param iin=10u
.param m=0
.param t_pd_fall=40.3u

* frames = 1 or 2 whole frames after the wake; PD then rises 3.5 clocks into the next one,
* after the reset clock that publishes the last whole frame
.param frames=1
.param t_pd_rise={t_pd_fall + (frames > 1 ? 1051.7u : 537.7u)}
.param tstop={t_pd_rise + 24u}
.csparam tclk={tclk}
.csparam frame_iin={iin}
.csparam frame_dvdd={dvdd}
.csparam frame_mcode={mcode}
.csparam t_pd_fall={t_pd_fall}
.csparam t_pd_rise={t_pd_rise}
.csparam wake_frames={frames}
.csparam tstop={tstop}
.csparam err_limit={err_limit_pct}
.csparam t_pd_high={t_pd_high}
.csparam sensor_rs={sensor_rs}
.csparam sensor_cdl={sensor_cdl}

* short PD pulse: with pd_width > 0, PD is low from the start and high for pd_width before t_pd_fall
.param pd_width=0
.param t_pd_high={pd_width > 0 ? t_pd_fall - pd_width : 0}
.param pd_initial={pd_width > 0 || ramp > 0 ? 0 : dvdd}

* power-up: with ramp > 0 (macro_bench) AVDD, DVDD and IREF rise from zero over ramp from
* the start, every node starts at zero, and PD, high from the start, rises with DVDD and
* falls at t_pd_fall, so the macro has been in power-down for t_pd_fall - ramp after the
* supplies came into range. RESET_N rises at t_reset_rise as in every macro run.
.param t_pd_up={t_pd_high + (ramp > 0 ? ramp : 5n)}
.csparam ramp_cs={ramp}

* OTA2's storage node and nulling reference at the start: storage_rail 0 or 1 presets both
* to VSS or AVDD. Left at -1 they start on VWE, which is where the power-down shorts hold
* them anyway, or at zero with every other node in a power-up run. The preset fights the
* shorts while the operating point is solved, which leaves the sensor's double layer a few
* hundred microvolts off, so those runs power down for longer (t_pd_fall).
.param storage_rail=-1
.ic v(xdut.xch.xamp.xota.caz)={storage_rail >= 0 ? storage_rail*vdd : ramp > 0 ? 0 : 0.5}
+ v(xdut.xch.xamp.xota.ngr)={storage_rail >= 0 ? storage_rail*vdd : ramp > 0 ? 0 : 0.5}

* power-down with current flowing, wake, and PD again a few clocks into the third frame
vpd pd_src 0 pwl({t_pd_high} {pd_initial} {t_pd_up} {dvdd} {t_pd_fall} {dvdd} {t_pd_fall+5n} 0 {t_pd_rise} 0 {t_pd_rise+5n} {dvdd})
bdeviation deviation 0 v=v(we)-v(far)

.control
save v(far) v(xsensor.x)
save i(vwe_meter) i(vavdd) v(deviation) v(ready) v(xdut.int_rst_n) v(xdut.weak) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(r0) v(r1) v(r2)
if ramp_cs > 0
tran 200n $&tstop uic
else
tran 200n $&tstop
end
meas tran dev_max max v(deviation) from=1u to=$&tstop
meas tran dev_min min v(deviation) from=1u to=$&tstop
let pd_from = 10u
let pd_to = t_pd_fall - 2u
meas tran q_pd integ i(vavdd) from=$&pd_from to=$&pd_to

* Before a short PD pulse the controller has already woken and started a frame, so events
* are counted from t_pd_fall.
meas tran t_release when v(xdut.weak)=0.9 fall=1 td=$&t_pd_fall
meas tran i_release find i(vwe_meter) at=$&t_release
meas tran t_start1 when v(xdut.int_rst_n)=0.9 rise=1 td=$&t_pd_fall
meas tran t_ready1 when v(ready)=0.9 rise=1 td=$&t_pd_fall
let t_end1 = t_start1 + 256*tclk
let t_read1 = t_ready1 + 0.5u
meas tran q_we1 integ i(vwe_meter) from=$&t_start1 to=$&t_end1

* double layer and WE across each frame
let vdl = v(xsensor.x) - v(far)
meas tran vdl_start1 find vdl at=$&t_start1
meas tran vdl_end1 find vdl at=$&t_end1
meas tran vwe_mean1 avg v(deviation) from=$&t_start1 to=$&t_end1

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

* The frame that PD cuts short must bring no READY, so its measure is expected to fail.
if wake_frames > 1
meas tran t_start2 when v(xdut.int_rst_n)=0.9 rise=2 td=$&t_pd_fall
meas tran t_ready2 when v(ready)=0.9 rise=2 td=$&t_pd_fall
meas tran t_ready3 when v(ready)=0.9 rise=3 td=$&t_pd_fall
let t_end2 = t_start2 + 256*tclk
let t_read2 = t_ready2 + 0.5u
meas tran q_we2 integ i(vwe_meter) from=$&t_start2 to=$&t_end2
meas tran vdl_start2 find vdl at=$&t_start2
meas tran vdl_end2 find vdl at=$&t_end2
meas tran vwe_mean2 avg v(deviation) from=$&t_start2 to=$&t_end2
meas tran f2_n0 find v(n0) at=$&t_read2
meas tran f2_n1 find v(n1) at=$&t_read2
meas tran f2_n2 find v(n2) at=$&t_read2
meas tran f2_n3 find v(n3) at=$&t_read2
meas tran f2_n4 find v(n4) at=$&t_read2
meas tran f2_n5 find v(n5) at=$&t_read2
meas tran f2_n6 find v(n6) at=$&t_read2
meas tran f2_n7 find v(n7) at=$&t_read2
meas tran f2_n8 find v(n8) at=$&t_read2
meas tran f2_r0 find v(r0) at=$&t_read2
meas tran f2_r1 find v(r1) at=$&t_read2
meas tran f2_r2 find v(r2) at=$&t_read2
else
meas tran t_ready2 when v(ready)=0.9 rise=2 td=$&t_pd_fall
end
print wake_frames frame_iin frame_dvdd frame_mcode tclk t_pd_fall t_pd_rise err_limit pd_from pd_to t_pd_high sensor_rs sensor_cdl
.endc
.end

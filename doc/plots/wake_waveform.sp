wake waveform: power-down with current flowing, wake and the first frame, written out for the datasheet

.include benches/macro_bench.sp

.param iin=10u
.param m=32
.param t_pd_fall=40.3u
.param tstop={t_pd_fall + 550u}
.csparam t_pd_fall={t_pd_fall}
.csparam tstop={tstop}

* OTA2's storage node starts on VWE, as in the wake bench
.ic v(xdut.xch.xamp.xota.caz)=0.5

* PD high from the start, released once
vpd pd_src 0 pwl(0 {dvdd} {t_pd_fall} {dvdd} {t_pd_fall+5n} 0)
bdeviation deviation 0 v=v(we)-v(far)

.control
save v(deviation) v(pd) v(ready) i(vwe_meter)
save v(xdut.run) v(xdut.weak) v(xdut.int_rst_n)
tran 200n $&tstop

* waveforms for the plot, one time column
let we_mv = v(deviation)*1e3
let iwe_ua = i(vwe_meter)*1e6
let run_level = v(xdut.run)
let weak_level = v(xdut.weak)
let reset_level = v(xdut.int_rst_n)
set wr_singlescale
set wr_vecnames
wrdata wake_waveform.txt we_mv iwe_ua v(pd) run_level weak_level reset_level v(ready)

meas tran dev_max max v(deviation) from=1u to=$&tstop
meas tran dev_min min v(deviation) from=1u to=$&tstop
meas tran t_start1 when v(xdut.int_rst_n)=0.9 rise=1 td=$&t_pd_fall
meas tran t_ready1 when v(ready)=0.9 rise=1 td=$&t_pd_fall
print t_pd_fall tstop
.endc
.end

blk_bias: bias currents, VCM, DUMP clamp, supply and power-down current, wake time

.include benches/fixture.sp

.csparam vdd_cs={vdd}

* supplies; the loads get their own so that vavdd carries the block alone
vavdd avdd 0 {vdd}
vload avdd_load 0 {vdd}

* system reference through the reference block, which makes NREF and NREFC and
* whose copy loads DUMP whenever D is low
xir iref iref_source
xref avdd 0 iref ref_sum dump d pd nref nrefc reference
vref_sum ref_sum 0 {vdd/2}
vd d_src 0 pwl(0 0 20u 0 20.001u {vdd} 24u {vdd} 24.001u 0)
xd d d_src pin_driver

* PD high until 2 us, then low
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xpd pd pd_src pin_driver

* filter held from PD falling until the frames would start
vhold hold_src 0 pwl(0 0 2u 0 2.001u {vdd} 18u {vdd} 18.001u 0)
xhold hold hold_src pin_driver

xdut avdd 0 pd hold nref nrefc ib1 ib2 vcm dump bias

* IB1 load as in the integrator: lvt diode and seven copies of it
vm1 ib1_load ib1 0
xl1d ib1_load ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1c c1 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vc1 c1 0 {vdd/2}
xl1g1 0 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1g2 0 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1g3 0 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1g4 0 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1g5 0 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1g6 0 ib1_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IB2 load: lvt diode and three copies
vm2 ib2_load ib2 0
xl2d ib2_load ib2_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2c c2 ib2_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vc2 c2 0 {vdd/2}
xl2g1 0 ib2_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2g2 0 ib2_load avdd_load avdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM load: integrator input device as a follower, comparator input
xlv vcm_tail vcm 0 vcm_tail sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
ilv avdd_load vcm_tail 100n
clv vcm 0 5f

* DUMP load: the mirror copy into DUMP, switched with 1 ns edges, and the wiring
iin avdd_load dump pwl(0 0 16u 0 16.001u 11u 22u 11u 22.001u 0 24u 0 24.001u 11u
+ 26u 11u 26.001u 0)
cwire dump 0 60f

.control
save v(vcm) v(dump) i(vm1) i(vm2) i(vc1) i(vc2) i(vavdd)
tran 2n 28u

* power-down current
let isup = -i(vavdd)
meas tran ipd avg isup from=1u to=2u
let ipd_na = ipd*1e9

* bias currents, VCM and supply current, settled
meas tran ib1 avg i(vm1) from=11u to=12u
meas tran ib2 avg i(vm2) from=11u to=12u
meas tran vcm_v avg v(vcm) from=11u to=12u
meas tran iq avg isup from=11u to=12u
let ib1_na = ib1*1e9
let ib2_na = ib2*1e9
let vcm_err_mv = 1000*(vcm_v - vdd_cs/2)
let iq_ua = iq*1e6
print ib1_na ib2_na vcm_v vcm_err_mv iq_ua ipd_na

* wake: the last time after PD falls that a load copy leaves 1% or VCM leaves 2 mV
meas tran c1_end avg i(vc1) from=11u to=12u
meas tran c2_end avg i(vc2) from=11u to=12u
let e1 = abs(i(vc1)/c1_end - 1)/0.01
let e2 = abs(i(vc2)/c2_end - 1)/0.01
let ev = abs(v(vcm) - vcm_v)/0.002
meas tran t1 when e1=1 cross=last from=2u to=12u
meas tran t2 when e2=1 cross=last from=2u to=12u
meas tran tv when ev=1 cross=last from=2u to=12u
let twake = t1
if t2 > twake
  let twake = t2
end
if tv > twake
  let twake = tv
end
let twake_us = (twake - 2e-6)*1e6
print twake_us

* DUMP against VCM: settled at the end of each load state, and 300 ns after each edge
let dev = abs(v(dump) - v(vcm))*1000
meas tran dev1 find dev at=15.9u
meas tran dev2 find dev at=19.9u
meas tran dev3 find dev at=21.9u
meas tran dev4 find dev at=23.9u
meas tran dev5 find dev at=25.9u
meas tran dev6 find dev at=27.9u
let dump_dev_mv = dev1
if dev2 > dump_dev_mv
  let dump_dev_mv = dev2
end
if dev3 > dump_dev_mv
  let dump_dev_mv = dev3
end
if dev4 > dump_dev_mv
  let dump_dev_mv = dev4
end
if dev5 > dump_dev_mv
  let dump_dev_mv = dev5
end
if dev6 > dump_dev_mv
  let dump_dev_mv = dev6
end
meas tran sa max dev from=16.3u to=20u
meas tran sb max dev from=20.3u to=22u
meas tran sc max dev from=22.3u to=24u
meas tran sd max dev from=24.3u to=26u
meas tran se max dev from=26.3u to=28u
let dump_settle_mv = sa
if sb > dump_settle_mv
  let dump_settle_mv = sb
end
if sc > dump_settle_mv
  let dump_settle_mv = sc
end
if sd > dump_settle_mv
  let dump_settle_mv = sd
end
if se > dump_settle_mv
  let dump_settle_mv = se
end
print dump_dev_mv dump_settle_mv
.endc
.end

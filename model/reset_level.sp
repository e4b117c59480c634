Reset level against the comparator's trip point, behind the integrator

* The comparator block bench's first part, on the bias block's IB1 and VCM as the channel
* has them, with a coarser walk so that a mismatch sample runs in well under a minute.
* VOUT is lifted by 10 mV after reset and then walked down by 1 mV a period until D
* rises, which reads the trip point to within 0.3 mV rms. The trip point depends on how
* hard the comparator kicks VCM, so VCM must be the bias block's own.
.include benches/fixture.sp
.options reltol=1e-4

vdd avdd 0 {vdd}
vddc avddc 0 {vdd}

* IB1 and VCM from the bias block, the reference copy on DUMP (D low), as in the channel
xir iref iref_source
xref avdd 0 iref sum dump dref pd nref nrefc reference
xbias avdd 0 pd 0 nref nrefc ib1 ib2 vcm dump bias
vdref dref 0 0
vpd pd 0 0
cw_vcm vcm 0 40f

* clock, reset and enable from the controller
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 0.999u 2u)
xclk clk clk_src pin_driver
vrst rst_src 0 pwl(0 0 4u 0 4.001u {vdd})
xrst rstn rst_src pin_driver
ven en 0 {vdd}

* integrator and comparator as the channel joins them
xi avdd 0 sum vout vcm ib1 rstn integrator
cw_sum sum 0 60f
cw_vout vout 0 30f
xc avddc 0 clk en vout vcm d comparator
cw_d d 0 30f

* lift by 10 mV, then 1 mV down between decisions
ilift sum 0 pwl(0 0 4u 0 4.001u 200n 6u 200n 6.001u 0)
iwalk 0 sum pwl(0 0 6u 0 6.001u 20n)

.control
save v(vout) v(vcm) v(d) v(clk)
tran 2n 80u
let vh = 0.5*vecmax(v(clk))

meas tran vout_reset find v(vout) at=3.99u
meas tran vcm_reset find v(vcm) at=3.99u
meas tran t_flip when v(d)=$&vh rise=1 td=6.1u
let t_edge = floor(t_flip/2u)*2u - 2n
meas tran vout_trip find v(vout) at=$&t_edge
meas tran vcm_trip find v(vcm) at=$&t_edge

* half a step added back, since the walk moves VOUT 1 mV between decisions
let trip_mv = 1000*(vout_trip - vcm_trip) + 0.5
let delta_mv = 1000*(vout_reset - vcm_reset) - trip_mv
echo "trip_mv = $&trip_mv"
echo "delta_mv = $&delta_mv"
.endc
.end

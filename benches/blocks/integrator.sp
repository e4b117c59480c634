integrator block: full-scale window, reference periods, reset level, gain and power-down

.include benches/fixture.sp
.options reltol=1e-4

* Cf as the kit computes it (four plates of 70.6 um), for the charge balance
.param cf_value={4*sw_cap_mim_ca*(70.6+sw_cap_mim_dw*1e6)**2}
.param iwin=11u
.param iref=350n
.param nref=5

* supplies, one per instance so each current is its own
vdd avdd 0 {vdd}
vddc avddc 0 {vdd}
vdda avdda 0 {vdd}
vddp avddp 0 {vdd}

* VCM divider estimate with its decoupling
vcmsrc vcmref 0 {vdd/2}
rcm vcmref vcm 500k
ccm vcm 0 5p

* bias sinks
ib ib1 0 350n
rib ib1 0 1g
iba iba 0 350n
riba iba 0 1g

* clock, reset and comparator enable from the controller
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 0.999u 2u)
xclk clk clk_src pin_driver
vrst rst_src 0 pwl(0 0 4u 0 4.001u {vdd})
xrst rstn rst_src pin_driver
ven en 0 {vdd}

* device under test with SUM's own load and the comparator on VOUT
xi avdd 0 sum vout vcm ib1 rstn integrator
cw_sum sum 0 1p
xc avddc 0 clk en vout vcm d comparator
cw_d d 0 60f

* window from the mirror copy, then reference periods, both from 1 GOhm sources
iwin 0 sum pwl(0 0 4u 0 4.001u {iwin} 6u {iwin} 6.001u 0)
rwin sum vcmref 1g
iref sum 0 pwl(0 0 6u 0 6.001u {iref} {6u+nref*2u} {iref} {6.001u+nref*2u} 0)

* open-loop gain: a second OTA1, loop closed for DC only
* The 1 F coupling capacitor is cut to 1 fF before the transient, because a
* farad-sized node (or a gigahenry choke) there stalls the time step.
xa avdda 0 ainn vcmref aout iba ota1
ra aout ainn 1g
ca ainn ac_in 1
vac ac_in 0 dc 0 ac 1
cw_aout aout 0 1p

* power-down: bias sink off, reset asserted
xp avddp 0 psum pout vcm ipd 0 integrator
ripd ipd 0 100g
cw_psum psum 0 1p

* Cf and the charge put in, read back by the control section
vcf cf_node 0 {cf_value}
vqin qin_node 0 {iwin*2u - nref*iref*2u}

.control
save v(aout)
ac dec 10 0.1 10meg
let adb = db(v(aout))
meas ac a0_db find adb at=0.1

alter ca = 1f
save v(vout) v(sum) v(vcm) v(d) v(cf_node) v(qin_node) i(vdd) i(vddp)
tran 2n 20u

let cf = v(cf_node)[0]
meas tran vout_start find v(vout) at=3.99u
meas tran sum_rest find v(sum) at=3.99u
meas tran vcm_rest find v(vcm) at=3.99u
meas tran sum_next find v(sum) at=8u
meas tran vout_end find v(vout) at=19.99u
meas tran sum_end find v(sum) at=19.99u
meas tran vout_min_v min v(vout) from=4u to=8u
meas tran sum_peak max v(sum) from=4u to=8u
meas tran iq avg i(vdd) from=17u to=19.9u
meas tran ipd avg i(vddp) from=17u to=19.9u

let qin = v(qin_node)[0]
* Take the charge from VOUT - SUM, the voltage across Cf. VOUT alone also
* carries the comparator's kickback ripple on VCM, which SUM follows.
let charge_err_pct = 100*(cf*((sum_end - vout_end) - (sum_rest - vout_start)) - qin)/qin
let sum_err_mv = 1000*abs(sum_next - sum_rest)
let sum_peak_mv = 1000*(sum_peak - sum_rest)
let vreset_mv = 1000*(vout_start - vcm_rest)
let iq_ua = -1e6*iq
let ipd_na = -1e9*ipd
let cf_pf = 1e12*cf
echo "cf_pf = $&cf_pf"
echo "vout_min_v = $&vout_min_v"
echo "sum_err_mv = $&sum_err_mv"
echo "sum_peak_mv = $&sum_peak_mv"
echo "charge_err_pct = $&charge_err_pct"
echo "iq_ua = $&iq_ua"
echo "ipd_na = $&ipd_na"
echo "vreset_mv = $&vreset_mv"
.endc
.end

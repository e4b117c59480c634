Conveyor loop gain with the Randles sensor, by Tian's two-injection method
.include benches/fixture.sp
.param iin=1u
.param mgroup={range_m(iin, 0)}
.csparam vdd_cs={vdd}

vdd avdd 0 {vdd}

* IB1, IB2, VCM and DUMP from the bias block, SUM from the integrator, as in the channel
* The integrator is held in reset, so that OTA1's follower holds SUM at its level in the
* channel while the whole copy flows into it.
xir iref iref_source
xref avdd 0 iref sum dump d pd nref nrefc reference
xbias avdd 0 pd 0 nref nrefc ib1 ib2 vcm dump bias
xint avdd 0 sum vout vcm ib1 int_rst_n integrator
vd d 0 0
vrst rst_src 0 0
xdr7 int_rst_n rst_src pin_driver

* controls: awake and converting, correction held
vrun run_src 0 {vdd}
vtie tie_src 0 {vdd}
vweak weak_src 0 0
vmod mod_src 0 {vdd}
vdem dem_src 0 0
vaz az_src 0 {vdd}
vzero zero_n 0 {vdd}
vpd pd 0 0
xdr1 run run_src pin_driver
xdr2 tie_n tie_src pin_driver
xdr3 weak weak_src pin_driver
xdr4 mod mod_src pin_driver
xdr5 dem dem_src pin_driver
xdr6 az_n az_src pin_driver

* Mf's park level for this range, as the controller sets it
vpark1 park1 0 {vdd*park1_of(mgroup)}
vpark2 park2 0 {vdd*park2_of(mgroup)}
vpark3 park3 0 {vdd*park3_of(mgroup)}

xs we far sensor iin={iin}
xv vwe far vwe_source

* probe on GATE: vi in series, ii into OTA2's side
* GATE is the only wire from conveyor_amp to conveyor_core, so the whole loop passes it.
xamp avdd 0 we vwe gate_amp ib2 run tie_n weak az_n zero_n pd park1 park2 park3 conveyor_amp
vi gate_amp gate dc 0 ac 0
ii 0 gate_amp dc 0 ac 0
xcore avdd 0 we gate sum dump mod dem conveyor_core

* held correction
* Once held, NG and NGR have no DC path, and an operating point left to the switch
* leakage parks them wherever that leakage balances, with the correction lost. The
* control block first solves the auto-zero state, as the circuit has it before the
* hold, then pins NG and NGR at those levels through lhold and lholdr, which are shorts
* at DC and open in the AC runs.
vhold hold_src 0 0
rhold hold_src hold_mid 1e15
lhold hold_mid xamp.xota.ng 1e12
vholdr holdr_src 0 0
rholdr holdr_src holdr_mid 1e15
lholdr holdr_mid xamp.xota.ngr 1e12

.control
save v(we) v(vwe) v(sum) v(gate_amp) v(xamp.xota.ng) v(xamp.xota.ngr) i(vi)

* auto-zero state: tie closed, Mf parked, OTA2's output on its storage
alter vaz dc = 0
alter vrun dc = 0
alter vtie dc = 0
op
let ng_held = v(xamp.xota.ng)
let ngr_held = v(xamp.xota.ngr)
echo "ng_held = $&ng_held"

* converting with the correction held
alter vhold dc = $&ng_held
alter rhold = 1
alter vholdr dc = $&ngr_held
alter rholdr = 1
alter vaz dc = $&vdd_cs
alter vrun dc = $&vdd_cs
alter vtie dc = $&vdd_cs
op
let we_off_uv = (v(we) - v(vwe))*1e6
echo "we_off_uv = $&we_off_uv"
let sum_mv = (v(sum) - vdd_cs/2)*1e3
echo "sum_mv = $&sum_mv"

* voltage then current injection
alter vi ac = 1
ac dec 40 1 1g
set voltage_run = $curplot
let v1 = v(gate_amp)
let i1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 1g
let d = 2*({$voltage_run}.i1*v(gate_amp) - {$voltage_run}.v1*i(vi)) + {$voltage_run}.v1 + i(vi)
let loop = -1/(1 - 1/d)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc when loop_db=0 fall=1
meas ac phase_c find loop_deg at=fc
let pm_deg = 180 + phase_c
let fc_khz = fc/1e3
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm_deg"
.endc
.end

OTA2 block: auto-zero with its raw offset forced to +vforce and -vforce, through a wake
.include benches/fixture.sp
.include ip/conveyor_amp.sp
.param iin=100n
.param vforce=2m

* range of the coming frame, which sets Mf's park level as the controller does (1: 100 nA)
.param m=1

* Edges as the controller gives them at the worst phase: ZERO_N as PD falls, the hold
* half a clock before edge 6, 9 us after PD falls, and the hand-over on edge 6, the weak
* tie open at edge 8, and the bias block's filter held from PD falling to edge 8. thold
* moves the hold later for the zero-time row.
.param tpd=5u
.param tzero={tpd}
.param thold={tpd+9u}
.param thand={thold+1u}
.param tweak={thand+4u}
.param tstop={thand+90u}
.param tmax=200n

* Held correction where the leakage takes it. Once AZ_N rises the storage node NG and the
* nulling reference NGR have no DC path, and their junctions draw both towards AVDD for as
* long as the channel stays awake. trail > 0 takes both to the rail, AVDD (force_rail 1) or
* VSS (0), at trail and holds them there, so that the last 20 us show WE with the
* correction at the end of that walk.
.param trail=0
.param force_rail=1
.param rail={force_rail*vdd}
.param tforce={trail > 0 ? trail : 2*tstop}

* ngspice puts gmin (1e-12 S) across every junction, which alone would drain the held
* correction by about 1 pA at ff_hot, several times the kit's own leakage there. The drift
* run sets gmin to 1e-15, which the operating point at ss_cold does not survive.
.param gmin=1e-12
.csparam gmin={gmin}

* The residual is a few microvolts on nodes near 0.5 V. With the default reltol (1e-3) the
* held correction jittered by half a millivolt from step to step.
.options reltol=1e-4
.csparam tpd={tpd}
.csparam tzero={tzero}
.csparam thold={thold}
.csparam thand={thand}
.csparam tstop={tstop}
.csparam vforce={vforce}
.csparam tmax={tmax}
.csparam trail={trail}

vdd avdd 0 {vdd}
vsum sum 0 {vdd/2}

* controller's controls through their drivers
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
vzero zero_src 0 pwl(0 0 {tzero} 0 {tzero+1n} {vdd})
vaz az_src 0 pwl(0 0 {thold} 0 {thold+1n} {vdd})
vrun run_src 0 pwl(0 0 {thand} 0 {thand+1n} {vdd})
vweak weak_src 0 pwl(0 0 {thand} 0 {thand+1n} {vdd} {tweak} {vdd} {tweak+1n} 0)
vhold hold_src 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tweak} {vdd} {tweak+1n} 0)
vmod mod_src 0 0
vdem dem_src 0 0
xd1 pd pd_src pin_driver
xd2 zero_n zero_src pin_driver
xd3 az_n az_src pin_driver
xd4 run run_src pin_driver
xd5 weak weak_src pin_driver
xd6 mod mod_src pin_driver
xd7 dem dem_src pin_driver
xd8 hold hold_src pin_driver
vpark1 park1_src 0 {vdd*park1_of(m)}
vpark2 park2_src 0 {vdd*park2_of(m)}
vpark3 park3_src 0 {vdd*park3_of(m)}
xd9 park1 park1_src pin_driver
xd10 park2 park2_src pin_driver
xd11 park3 park3_src pin_driver

* Each copy is conveyor_amp as its file joins it, with a source in series with OTA2's WE
* input. The auto-zero must cancel it like a real offset of that size.
.subckt forced_conveyor avdd avdd_amp we vwe run tie_n weak az_n zero_n pd hold mod dem sum park1 park2 park3 vforce=0
vforce we_ota we {vforce}
xota avdd_amp 0 vwe we_ota gate pk ib2 az_n zero_n pd ota2
xpark avdd_amp 0 we gate pk ib2 run park1 park2 park3 conveyor_park
xties avdd_amp 0 we vwe tie_n weak conveyor_ties
cw_gate gate 0 5f
xcore avdd 0 we gate sum dump mod dem conveyor_core
xir iref iref_source
xref avdd 0 iref sum dump 0 pd nref nrefc reference
xbias avdd 0 pd hold nref nrefc ib1 ib2 vcm dump bias
xl1 ib1 ib1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

xs_a we_a far_a sensor iin={iin}
xv_a vwe_a far_a vwe_source
vamp avdd avdd_a 0
xc_a avdd avdd_a we_a vwe_a run run weak az_n zero_n pd hold mod dem sum park1 park2 park3 forced_conveyor vforce={vforce}
xs_b we_b far_b sensor iin={iin}
xv_b vwe_b far_b vwe_source
xc_b avdd avdd we_b vwe_b run run weak az_n zero_n pd hold mod dem sum park1 park2 park3 forced_conveyor vforce={-vforce}

* the storage node of each copy taken to rail from tforce on, through 10 kohm; before that
* the sources carry no current at all
vforce_on force_on 0 pwl(0 0 {tforce} 0 {tforce+1u} 1)
bforce_a xc_a.xota.ng 0 i = v(force_on)*(v(xc_a.xota.ng) - {rail})*1e-4
bforce_b xc_b.xota.ng 0 i = v(force_on)*(v(xc_b.xota.ng) - {rail})*1e-4
bforce_ar xc_a.xota.ngr 0 i = v(force_on)*(v(xc_a.xota.ngr) - {rail})*1e-4
bforce_br xc_b.xota.ngr 0 i = v(force_on)*(v(xc_b.xota.ngr) - {rail})*1e-4

.control
save v(we_a) v(vwe_a) v(we_b) v(vwe_b) v(xc_a.xota.ng) v(xc_b.xota.ng) v(xc_a.xota.out) v(xc_a.pk) v(xc_b.xota.out) v(xc_b.pk) i(vamp)
option gmin = $&gmin
tran 10n $&tstop 0 $&tmax

let dev_a = v(we_a) - v(vwe_a)
let dev_b = v(we_b) - v(vwe_b)

* a run of a second or more gives the drift alone
if tstop < 0.1

* OTA2 supply current, awake and in power-down
let settled = tstop - 20u
meas tran iq avg i(vamp) from=$&settled to=$&tstop
let iq_ua = iq*1e6
let pd_to = tpd - 0.5u
meas tran ipd avg i(vamp) from=1u to=$&pd_to
let ipd_na = ipd*1e9
echo "iq_ua = $&iq_ua"
echo "ipd_na = $&ipd_na"

* correction gain from the two forced offsets, in V at NG per V at the input
let before = thold - 10n
meas tran ng_a find v(xc_a.xota.ng) at=$&before
meas tran ng_b find v(xc_b.xota.ng) at=$&before
let nulling_ratio = abs(ng_a - ng_b)/(2*vforce)
echo "nulling_ratio = $&nulling_ratio"

* time from PD falling to a zero settled within 5 uV of the held one
let band = 5u*nulling_ratio
let late_a = (abs(v(xc_a.xota.ng) - ng_a) gt band)*(time lt before)
let late_b = (abs(v(xc_b.xota.ng) - ng_b) gt band)*(time lt before)
let zero_a_us = (vecmax(time*late_a) - tpd)*1e6
let zero_b_us = (vecmax(time*late_b) - tpd)*1e6
let zero_us = max(zero_a_us, zero_b_us)
echo "zero_us = $&zero_us"

* OTA2's output against the park voltage as the hold comes
let out_a = v(xc_a.xota.out) - v(xc_a.pk)
let out_b = v(xc_b.xota.out) - v(xc_b.pk)
meas tran step_a find out_a at=$&before
meas tran step_b find out_b at=$&before
let park_step_mv = max(abs(step_a), abs(step_b))*1e3
echo "park_step_mv = $&park_step_mv"

* offset left at WE once the loop has settled, against WE as the tie held it at the hold
meas tran tied_a find dev_a at=$&before
meas tran tied_b find dev_b at=$&before
meas tran held_a avg dev_a from=$&settled to=$&tstop
meas tran held_b avg dev_b from=$&settled to=$&tstop
let residual_a_uv = (held_a - tied_a)*1e6
let residual_b_uv = (held_b - tied_b)*1e6
let residual_uv = max(abs(residual_a_uv), abs(residual_b_uv))
echo "residual_a_uv = $&residual_a_uv"
echo "residual_b_uv = $&residual_b_uv"
echo "residual_uv = $&residual_uv"

* WE with the held correction at the rail, over the last 20 us
if trail > 0
meas tran rail_a avg dev_a from=$&settled to=$&tstop
meas tran rail_b avg dev_b from=$&settled to=$&tstop
let rail_a_mv = rail_a*1e3
let rail_b_mv = rail_b*1e3
let rail_dev_mv = max(abs(rail_a_mv), abs(rail_b_mv))
echo "rail_a_mv = $&rail_a_mv"
echo "rail_b_mv = $&rail_b_mv"
echo "rail_dev_mv = $&rail_dev_mv"
end

else

* drift of the held correction at WE, meaningful when tstop runs to a second
let drift_from = thand + 200u
meas tran early_a find dev_a at=$&drift_from
meas tran early_b find dev_b at=$&drift_from
meas tran late_dev_a find dev_a at=$&tstop
meas tran late_dev_b find dev_b at=$&tstop
let span = tstop - drift_from
let drift_mv_s = max(abs(late_dev_a - early_a), abs(late_dev_b - early_b))/span*1e3
echo "drift_mv_s = $&drift_mv_s"
end
.endc
.end

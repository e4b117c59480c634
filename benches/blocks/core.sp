Conveyor core: hand-over and modulation with the Randles sensor
.include benches/fixture.sp
* the core's neighbours, for the core's own configuration, where they are not cells
.include ip/conveyor_amp.sp
.include ip/reference.sp
.include ip/bias.sp
.include ip/integrator.sp
.param iin=10u
.param m=0
.param tclk=2u
.param thand=10u
.param tstop_groups=510u

* range rule of the convert bench unless m is given
.param mgroup={range_m(iin, m)}

* first window three clocks after the hand-over, then one every mgroup clocks
.param twin={thand + 3*tclk}
.param tgroup={mgroup*tclk}
.param ngroup={floor((tstop_groups - twin)/tgroup)}

* M > 1: the last two whole groups, one in each DEM phase, the halves swapping in the clock
* after each window. M = 1: a whole frame of 256 clocks from tframe, with its one swap in
* the middle of clock 128, as the controller runs it.
.param tframe={twin + 12*tclk}
.param tswap={tframe + 128.5*tclk}
.param tstop={mgroup > 1 ? tstop_groups : tframe + 257*tclk}
.param tmeas={mgroup > 1 ? twin + (ngroup - 2)*tgroup : tframe}
.param tmeas2={mgroup > 1 ? tmeas + tgroup : tswap}
.param tmeas_end={mgroup > 1 ? tmeas + 2*tgroup : tframe + 256*tclk}
.param tw1_end={mgroup > 1 ? tmeas + tclk : tmeas2}
.param tw2_end={mgroup > 1 ? tmeas2 + tclk : tmeas_end}
.param tdem={mgroup > 1 ? twin + 1.5*tclk : tswap}
.param qpre={mgroup > 1 ? 0.2u : 0}
.param qpost={mgroup > 1 ? 0.5u : 0}
.csparam tw1_end={tw1_end}
.csparam tw2_end={tw2_end}
.csparam tmeas={tmeas}
.csparam tmeas2={tmeas2}
.csparam tmeas_end={tmeas_end}
.csparam tclk={tclk}
.csparam mgroup={mgroup}
.csparam qpre={qpre}
.csparam qpost={qpost}
.csparam tstop={tstop}
.csparam thand={thand}
.csparam vdd_cs={vdd}

vdd avdd 0 {vdd}

* IB1, IB2, VCM and DUMP from the bias block, reference copy held on DUMP
* An ideal IB2 source would hide the small steps of the bias current that the DUMP
* clamp causes at every MOD edge, and OTA2 is sensitive to them.
xir iref iref_source
xref avdd 0 iref sum_core dump d pd nref nrefc reference
xbias avdd 0 pd 0 nref nrefc ib1 ib2 vcm dump bias
vd d 0 0
vpd pd 0 0

* SUM held by the integrator in reset, where OTA1's follower level puts it in the channel
* (13 to 15 mV above VCM). Left integrating, Cf would run VOUT into a rail within a window
* at 10 uA, since no reference periods balance the copy here.
vrst rst_src 0 0
xdr7 int_rst_n rst_src pin_driver
xint avdd 0 sum vout vcm ib1 int_rst_n integrator
vsum sum_core sum 0

* Tie closed and Mf parked until the hand-over edge, weak tie for two blanking clocks.
* MOD is high for the first clock of each group and DEM toggles at the falling clock
* edge in the middle of the next clock, as the controller drives them. At M = 1 MOD
* stays high and DEM toggles once, in the middle of the frame.
vrun run_src 0 pwl(0 0 {thand} 0 {thand+1n} {vdd})
vtie tie_src 0 pwl(0 0 {thand} 0 {thand+1n} {vdd})
vweak weak_src 0 pwl(0 0 {thand} 0 {thand+1n} {vdd} {thand+2*tclk} {vdd} {thand+2*tclk+1n} 0)
vaz az_src 0 pwl(0 0 {thand-tclk/2} 0 {thand-tclk/2+1n} {vdd})
vzero zero_n 0 {vdd}
vmod mod_src 0 pulse(0 {vdd} {twin} 1n 1n {mgroup > 1 ? tclk-1n : 1} {mgroup > 1 ? tgroup : 2})
vdem dem_src 0 pulse(0 {vdd} {tdem} 1n 1n {mgroup > 1 ? tgroup-1n : 1} {mgroup > 1 ? 2*tgroup : 2})
xdr1 run run_src pin_driver
xdr2 tie_n tie_src pin_driver
xdr3 weak weak_src pin_driver
xdr4 mod mod_src pin_driver
xdr5 dem dem_src pin_driver
xdr6 az_n az_src pin_driver

xs we far sensor iin={iin}
xv vwe far vwe_source

* pin and Mf meters
vpin we_pin we 0
* Mf parked at the level the controller sets for this range
vpark1 park1 0 {vdd*park1_of(mgroup)}
vpark2 park2 0 {vdd*park2_of(mgroup)}
vpark3 park3 0 {vdd*park3_of(mgroup)}
xamp avdd 0 we_pin vwe gate ib2 run tie_n weak az_n zero_n pd park1 park2 park3 conveyor_amp
xcore avdd 0 we_core gate sum_core dump_core mod dem conveyor_core
vdump dump_core dump 0
vmf we_core we_pin 0

* The default chgtol (1e-14 C) let the SUM and DUMP currents carry errors of 10 fC
* per switching edge, as large as the switch charge we want to see.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17

.control
save v(we) v(vwe) v(sum) i(vpin) i(vmf) i(vsum) i(vdump)
tran 20n $&tstop

let wedev = abs(v(we) - v(vwe))*1000
meas tran we_dev_mv max wedev
meas tran we_mod_mv max wedev from=40u to=$&tstop

* copy against Mf over the two measured windows (at M = 1 the two halves of the frame)
* The SUM integral runs past each window to count the switch charge.
let ts1 = tmeas - qpre
let ts1_end = tw1_end + qpost
let ts2 = tmeas2 - qpre
let ts2_end = tw2_end + qpost
meas tran qmf1 integ i(vmf) from=$&tmeas to=$&tw1_end
meas tran qmf2 integ i(vmf) from=$&tmeas2 to=$&tw2_end
meas tran qsum1 integ i(vsum) from=$&ts1 to=$&ts1_end
meas tran qsum2 integ i(vsum) from=$&ts2 to=$&ts2_end
let copy_err_pct = ((qsum1 + qsum2)/(qmf1 + qmf2) - 1)*100
echo "copy_err_pct = $&copy_err_pct"

* pin current in the window clocks against the mean over both groups
meas tran qpin1 integ i(vpin) from=$&tmeas to=$&tw1_end
meas tran qpin2 integ i(vpin) from=$&tmeas2 to=$&tw2_end
meas tran qpin_all integ i(vpin) from=$&tmeas to=$&tmeas_end
let win_err_pct = (mgroup*(qpin1 + qpin2)/qpin_all - 1)*100
echo "win_err_pct = $&win_err_pct"

* wake: charge taken by Mf that reaches neither SUM nor DUMP
meas tran qin integ i(vmf) from=$&thand to=$&tstop
meas tran qsumw integ i(vsum) from=$&thand to=$&tstop
meas tran qdumpw integ i(vdump) from=$&thand to=$&tstop
let qmiss_pc = (qin - qsumw - qdumpw)*1e12
echo "qmiss_pc = $&qmiss_pc"

* hand-over: Mf charge short of its settled current over the first 20 us. It includes
* refilling the sensor after the tie drop, so it goes negative at high current.
let tho_end = thand + 20u
meas tran imf avg i(vmf) from=$&tmeas to=$&tmeas_end
meas tran qho integ i(vmf) from=$&thand to=$&tho_end
let qho_pc = (20u*imf - qho)*1e12
echo "qho_pc = $&qho_pc"

* SUM's mean level over the measured span, against AVDD/2
meas tran sum_mean avg v(sum) from=$&tmeas to=$&tmeas_end
let sum_mv = (sum_mean - vdd_cs/2)*1e3
echo "sum_mv = $&sum_mv"
.endc
.end

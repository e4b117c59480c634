Conveyor noise across the double layer, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in a transient run,
* so the frame's noise is estimated: noise.py weights this spectrum by what the windows of
* a frame count. The sensor's own resistors are noisy here too, and add little.
.include benches/fixture.sp
.param iin=1u
.param m=0
.param tclk=2u

* range rule of the convert bench unless m is given
.param mgroup={range_m(iin, m)}
.csparam vdd_cs={vdd}
.csparam iin={iin}
.csparam tclk={tclk}
.csparam mgroup={mgroup}
.csparam sensor_cdl={sensor_cdl}

* vdd is only the input that .noise requires, and its input-referred figure is not used
vdd avdd 0 dc {vdd} ac 1
vsum sum 0 {vdd/2}

* IB2 and DUMP from the bias block, as in the core bench
xir iref iref_source
xref avdd 0 iref sum dump d pd nref nrefc reference
xbias avdd 0 pd 0 nref nrefc ib1 ib2 vcm dump bias
vd d 0 0
vpd pd 0 0
xl1 ib1 ib1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls: awake, copy to SUM, correction held
vrun run_src 0 {vdd}
vtie tie_src 0 {vdd}
vweak weak_src 0 0
vmod mod_src 0 {vdd}
vdem dem_src 0 0
vaz az_src 0 {vdd}
vzero zero_n 0 {vdd}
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

xamp avdd 0 we vwe gate ib2 run tie_n weak az_n zero_n pd park1 park2 park3 conveyor_amp
xcore avdd 0 we gate sum dump mod dem conveyor_core

* held correction, pinned at its auto-zero level as in the loop bench
* NG and NGR have no DC path once held. lhold and lholdr are shorts at DC and open in .noise.
vhold hold_src 0 0
rhold hold_src hold_mid 1e15
lhold hold_mid xamp.xota.ng 1e12
vholdr holdr_src 0 0
rholdr holdr_src holdr_mid 1e15
lholdr holdr_mid xamp.xota.ngr 1e12

.control
* auto-zero state, then converting with the correction held
alter vaz dc = 0
alter vrun dc = 0
alter vtie dc = 0
op
let ng_held = v(xamp.xota.ng)
let ngr_held = v(xamp.xota.ngr)
alter vhold dc = $&ng_held
alter rhold = 1
alter vholdr dc = $&ngr_held
alter rholdr = 1
alter vaz dc = $&vdd_cs
alter vrun dc = $&vdd_cs
alter vtie dc = $&vdd_cs

* noise across Cdl, one summary a point so that each device's share is kept
* KLU must stay off, because it breaks .noise.
noise v(xs.x, far) vdd dec 20 1 100meg 1
setplot previous
wrdata noise_spectrum.txt onoise_spectrum

* thermal noise of two poly resistors, OTA2's zero resistor and the first NREF filter section
setplot next
let rz_thermal_nv = onoise_total_r.xamp.xota.xrz.x0.rbody_thermal*1e9
let rf1_thermal_nv = onoise_total_r.xbias.xrf1.x0.rbody_thermal*1e9
echo "rz_thermal_nv = $&rz_thermal_nv"
echo "rf1_thermal_nv = $&rf1_thermal_nv"

* what noise.py needs
echo "iin = $&iin"
echo "tclk = $&tclk"
echo "mgroup = $&mgroup"
echo "sensor_cdl = $&sensor_cdl"
.endc
.end

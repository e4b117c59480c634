Frozen auto-zero sample at WE, an estimate from .noise in the auto-zero state
* ngspice's devices are silent in a transient run, so the sample that the hold freezes is
* estimated from the noise of the held voltage in the auto-zero state, over the nulling ratio.
.include benches/fixture.sp
.param iin=100n
.param m=0

* test current through the strong tie for the nulling ratio, about 100 uV across it
.param itest=20u

* range rule of the convert bench unless m is given
.param mgroup={range_m(iin, m)}
.csparam iin={iin}
.csparam mgroup={mgroup}
.csparam itest_cs={itest}

* vdd is only the input that .noise requires, and its input-referred figure is not used
vdd avdd 0 dc {vdd} ac 1

* biases, DUMP and SUM as the channel has them: the integrator held in reset holds SUM
* The bias block's filter is not held here, as in noise_conveyor. Held, its capacitors have
* no DC path and the operating point would leave IB2 wherever the switch leakage puts it.
xir iref iref_source
xref avdd 0 iref sum dump d pd nref nrefc reference
xbias avdd 0 pd bias_hold nref nrefc ib1 ib2 vcm dump bias
xint avdd 0 sum vout vcm ib1 int_rst_n integrator

* controls of the auto-zero state: awake, tie closed, Mf parked, copy to DUMP
vpd pd_src 0 0
vbh bias_hold_src 0 0
vrun run_src 0 0
vtie tie_src 0 0
vweak weak_src 0 0
vaz az_src 0 0
vzero zero_src 0 {vdd}
vmod mod_src 0 0
vdem dem_src 0 0
vrst rst_src 0 0
vd d_src 0 0
xdr1 pd pd_src pin_driver
xdr2 bias_hold bias_hold_src pin_driver
xdr3 run run_src pin_driver
xdr4 tie_n tie_src pin_driver
xdr5 weak weak_src pin_driver
xdr6 az_n az_src pin_driver
xdr7 zero_n zero_src pin_driver
xdr8 mod mod_src pin_driver
xdr9 dem dem_src pin_driver
xdr10 int_rst_n rst_src pin_driver
xdr11 d d_src pin_driver

* Mf's park level for this range, as the controller sets it
vpark1 park1_src 0 {vdd*park1_of(mgroup)}
vpark2 park2_src 0 {vdd*park2_of(mgroup)}
vpark3 park3_src 0 {vdd*park3_of(mgroup)}
xdr12 park1 park1_src pin_driver
xdr13 park2 park2_src pin_driver
xdr14 park3 park3_src pin_driver

xs we far sensor iin={iin}
xv vwe far vwe_source

xamp avdd 0 we vwe gate ib2 run tie_n weak az_n zero_n pd park1 park2 park3 conveyor_amp
xcore avdd 0 we gate sum dump mod dem conveyor_core

* test current into WE, returned through the strong tie and the VWE line
itest 0 we dc 0

.control
* Held voltage. Once AZ_N rises no current flows in the zero resistor, so NG settles onto
* CAZ (15 pF against a few fF on NG), and what stays held is v(CAZ, NGR): the storage
* capacitor against the nulling reference, which holds its own sample of VWE. NG's own
* share across the resistor (its thermal noise and the auxiliary pair's current noise
* through it) leaves with the current, so v(NG, NGR) is printed only beside it.

* nulling ratio: two operating points with the tie's drop as a known input offset
* OTA2's inputs are WE and VWE themselves, so the offset is read, not assumed.
alter itest dc = $&itest_cs
op
set first_point = $curplot
let in_a = v(we) - v(vwe)
let held_a = v(xamp.xota.caz) - v(xamp.xota.ngr)
let itest_b = -itest_cs
alter itest dc = $&itest_b
op
let in_b = v(we) - v(vwe)
let held_b = v(xamp.xota.caz) - v(xamp.xota.ngr)
let null_ratio = abs(({$first_point}.held_a - held_b)/({$first_point}.in_a - in_b))
let tie_offset_uv = ({$first_point}.in_a - in_b)/2*1e6
echo "tie_offset_uv = $&tie_offset_uv"
echo "null_ratio = $&null_ratio"
set null_ratio = "$&null_ratio"
alter itest dc = 0

* held-voltage noise over nested bands, to show where the integral stops growing
* Each run makes plots of its own, so each total is printed at once.
* KLU must stay off, because it breaks .noise.
noise v(xamp.xota.caz, xamp.xota.ngr) vdd dec 20 1 1meg
let held_1meg_uv = onoise_total*1e6
echo "held_1meg_uv = $&held_1meg_uv"
noise v(xamp.xota.caz, xamp.xota.ngr) vdd dec 20 1 10meg
let held_10meg_uv = onoise_total*1e6
echo "held_10meg_uv = $&held_10meg_uv"
noise v(xamp.xota.caz, xamp.xota.ngr) vdd dec 20 1k 100meg
let held_above_1k_uv = onoise_total*1e6
echo "held_above_1k_uv = $&held_above_1k_uv"
noise v(xamp.xota.ng, xamp.xota.ngr) vdd dec 20 1 100meg
let ng_noise_uv = onoise_total*1e6
echo "ng_noise_uv = $&ng_noise_uv"
noise v(xamp.xota.caz, xamp.xota.ngr) vdd dec 20 1 100meg
let held_noise_uv = onoise_total*1e6
echo "held_noise_uv = $&held_noise_uv"

* the sample at WE, and the operating point it came from
let frozen_uv = held_noise_uv/$null_ratio
echo "frozen_uv = $&frozen_uv"
echo "iin = $&iin"
echo "mgroup = $&mgroup"
.endc
.end

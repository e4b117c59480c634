Leakage into SUM with the copy and the reference both steered to DUMP
.include benches/fixture.sp
.param iin=10u
.param m=0
.param mgroup={range_m(iin, m)}
.csparam vdd_cs={vdd}

* One meter on SUM for each block, both held where OTA1 holds SUM
vdd avdd 0 {vdd}
vsum_core sum_core 0 {vdd/2}
vsum_ref sum_ref 0 {vdd/2}

* IB2 and DUMP from the bias block, the reference copy on DUMP (D low)
xir iref iref_source
xref avdd 0 iref sum_ref dump d pd nref nrefc reference
xbias avdd 0 pd 0 nref nrefc ib1 ib2 vcm dump bias
vd d 0 0
vpd pd 0 0
xl1 ib1 ib1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls: awake, copy to DUMP, correction held
vrun run_src 0 {vdd}
vtie tie_src 0 {vdd}
vweak weak_src 0 0
vmod mod_src 0 0
vdem dem_src 0 0
vaz az_src 0 {vdd}
vzero zero_n 0 {vdd}
xdr1 run run_src pin_driver
xdr2 tie_n tie_src pin_driver
xdr3 weak weak_src pin_driver
xdr4 mod mod_src pin_driver
xdr5 dem dem_src pin_driver
xdr6 az_n az_src pin_driver

vpark1 park1 0 {vdd*park1_of(mgroup)}
vpark2 park2 0 {vdd*park2_of(mgroup)}
vpark3 park3 0 {vdd*park3_of(mgroup)}

xs we far sensor iin={iin}
xv vwe far vwe_source
xamp avdd 0 we vwe gate ib2 run tie_n weak az_n zero_n pd park1 park2 park3 conveyor_amp
xcore avdd 0 we gate sum_core dump mod dem conveyor_core

* held correction pinned at its auto-zero level, as in noise_conveyor
vhold hold_src 0 0
rhold hold_src hold_mid 1e15
lhold hold_mid xamp.xota.ng 1e12

* The leakage is picoamperes, far below the default abstol of 1 pA.
.options abstol=1e-15

.control
alter vaz dc = 0
alter vrun dc = 0
alter vtie dc = 0
op
let ng_held = v(xamp.xota.ng)
alter vhold dc = $&ng_held
alter rhold = 1
alter vaz dc = $&vdd_cs
alter vrun dc = $&vdd_cs
alter vtie dc = $&vdd_cs
op

* positive where it adds to the copy's charge on SUM
let core_leak = i(vsum_core)
let reference_leak = i(vsum_ref)
echo "core_leak = $&core_leak"
echo "reference_leak = $&reference_leak"
.endc
.end

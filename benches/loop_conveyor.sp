Conveyor loop gain with the Randles sensor, broken at OTA2's WE input
.include benches/fixture.sp
.param iin=1u

vdd avdd 0 {vdd}
ib2 ib2 0 175n
vsum sum 0 {vdd/2}
vdump dump 0 {vdd/2}

vrun run_src 0 {vdd}
vtie tie_src 0 {vdd}
vweak weak_src 0 0
vmod mod_src 0 {vdd}
vdem dem_src 0 0
vaz az_n 0 {vdd}
vzero zero_n 0 {vdd}
vpd pd 0 0
xdr1 run run_src pin_driver
xdr2 tie_n tie_src pin_driver
xdr3 weak weak_src pin_driver
xdr4 mod mod_src pin_driver
xdr5 dem dem_src pin_driver

xs we far sensor iin={iin}
xv vwe far vwe_source

* Break at a gate input: lbrk closes the loop for the operating point, cbrk
* injects the test signal, and T = -v(we)/v(we_amp).
lbrk we we_amp 1e6
cbrk we_amp ac_in 1
vac ac_in 0 dc 0 ac 1

xamp avdd 0 we_amp vwe gate vcasp ib2 run tie_n weak az_n zero_n pd 0 0 0 conveyor_amp
xcore avdd 0 we gate vcasp sum dump mod dem conveyor_core

.control
save v(we) v(we_amp)
ac dec 40 1 1g
let loop = -v(we)/v(we_amp)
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

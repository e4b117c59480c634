* whole macro on its bench: sensor, system sources and host logic (the deck drives pd_src)

.include benches/fixture.sp
.include ip/channel.sp
.include ip/lagless_amp_adc.sp

.param tclk=2u

* KLU gives the same frames as the default solver in about 80% of the time
.options klu

* M pins for the range
.param mgroup={range_m(iin, m)}
.param mcode={mgroup >= 32 ? 5 : mgroup >= 16 ? 4 : mgroup >= 8 ? 3 : mgroup >= 4 ? 2 : mgroup >= 2 ? 1 : 0}
.param mbit0={mcode - 2*floor(mcode/2)}
.param mbit1={floor(mcode/2) - 2*floor(mcode/4)}
.param mbit2={floor(mcode/4)}

* supplies, and with ramp > 0 both supplies and IREF come up from zero over ramp, as at
* power-up (the deck then starts its transient from zero, without an operating point)
.param ramp=0
vavdd avdd 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
vdvdd dvdd 0 pwl(0 {ramp > 0 ? 0 : dvdd} {max(ramp, 1n)} {dvdd})

* sensor on WE, bias and reference from the system
vwe_meter we_pin we 0
xsensor we far sensor iin={iin}
xvwe vwe far vwe_source
xiref iref iref_source tramp={ramp}

* host logic
vclk clk_src 0 pulse(0 {dvdd} 1u 5n 5n {tclk/2-5n} {tclk})
xclk clk clk_src pin_driver
.param t_reset_rise=4u
vreset reset_src 0 pwl(0 0 {t_reset_rise} 0 {t_reset_rise+5n} {dvdd})
xreset reset_n reset_src pin_driver
xpd pd pd_src pin_driver
vm0 m0_src 0 {dvdd*mbit0}
xm0 m0 m0_src pin_driver
vm1 m1_src 0 {dvdd*mbit1}
xm1 m1 m1_src pin_driver
vm2 m2_src 0 {dvdd*mbit2}
xm2 m2 m2_src pin_driver

xdut avdd dvdd 0 we_pin vwe iref clk pd reset_n m0 m1 m2
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 r0 r1 r2 ready lagless_amp_adc
cload_ready ready 0 20f

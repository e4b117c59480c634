* sensor and bench sources shared by the decks

* Randles cell fed by a Norton current source; far end at its own counter source
* Rs and Cdl are global parameters so that a deck can print the values it simulated.
.param sensor_rs=100
.param sensor_cdl=100n
.subckt sensor we far iin=1u rs={sensor_rs} cdl={sensor_cdl}
rs we x {rs}
rct x far 100k
cdl x far {cdl}
isens x far {iin}
rout x far 10meg
cpad we 0 2p
.ends

* WE bias from the system: 0.5 V behind its output resistance
.subckt vwe_source vwe far rvwe=5
vbias src 0 0.5
rsrc src vwe {rvwe}
vfar far 0 0.5
.ends

* reference current into IREF from the system's own supply
* tramp > 0 brings the supply and the current up from zero over tramp, as at power-up.
.subckt iref_source iref tramp=0
vsup sup 0 pwl(0 {tramp > 0 ? 0 : 1.8} {max(tramp, 1n)} 1.8)
iref sup iref pwl(0 {tramp > 0 ? 0 : 350n} {max(tramp, 1n)} 350n)
rpar sup iref 1g
cpar iref 0 0.5p
.ends

* range rule: the smallest M with iin <= 0.9*M*Iref, unless m (1 to 32) is given
.param iref_nom=350n
.func range_m(i, m) {m >= 1 ? min(m, 32) : i <= 0.9*iref_nom ? 1 : i <= 1.8*iref_nom ? 2 :
+ i <= 3.6*iref_nom ? 4 : i <= 7.2*iref_nom ? 8 : i <= 14.4*iref_nom ? 16 : 32}

* Mf's park level for a range, one bit each, as the controller sets PARK1 to PARK3
.func park1_of(m) {(m == 2 || m == 4) ? 1 : 0}
.func park2_of(m) {(m == 8 || m == 16) ? 1 : 0}
.func park3_of(m) {m >= 32 ? 1 : 0}

* logic input through a driver's impedance
.subckt pin_driver out in
rdrv in out 200
cpin out 0 50f
.ends

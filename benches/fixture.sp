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
.subckt iref_source iref
vsup sup 0 1.8
iref sup iref 350n
rpar sup iref 1g
cpar iref 0 0.5p
.ends

* logic input through a driver's impedance
.subckt pin_driver out in
rdrv in out 200
cpin out 0 50f
.ends

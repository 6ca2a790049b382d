* derelax bench stimulus

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* reference current drawn out of the pin
iref IREF 0 10u
rirefsource IREF 0 10meg
cirefsource IREF 0 1p

* hysteresis reference through its source impedance
vrefh refhsource 0 1.10
rrefh refhsource VREFH 1k
vrefl reflsource 0 0.60
rrefl reflsource VREFL 1k

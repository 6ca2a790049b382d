* derelax bench stimulus

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* reference current drawn out of the pin
iref IREF 0 10u
rirefsource IREF 0 10meg
cirefsource IREF 0 1p

* hysteresis reference through its source impedance
* Each pin sees its buffer's 1 kOhm and 10 pF of decoupling. Behind the resistor alone, the
* pins followed the cells' current steps at each regeneration (1.8 and 0.8 mV at the slow
* corner), and a long time step into the onset of a regeneration then failed to converge.
vrefh refhsource 0 1.10
rrefh refhsource VREFH 1k
crefh VREFH 0 10p
vrefl reflsource 0 0.60
rrefl reflsource VREFL 1k
crefl VREFL 0 10p

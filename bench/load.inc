* derelax clock load

* one logic input and 50 fF
xclkload CLKB CLK VDDD 0 sg13g2_inv_1
cclkload CLK 0 50f

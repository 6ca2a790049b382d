derelax period after a RANGE edge, both ways

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n range2=0
* range 2 from 10 us to 70 us, fifteen of its periods
.param trange_up=10u trange_down=70u

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save v(CLK) v(RANGE)

.control
tran 20n 86u 0 20n
wrdata range_edge.dat v(CLK) v(RANGE)
.endc
.end

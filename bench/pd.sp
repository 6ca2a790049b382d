derelax power-down current

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=0 ten=100n

xdut VDDA VDDD 0 IREF VREFH VREFL EN D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save i(vdda) v(CLK)

.control
tran 20n 10u 0 20n
meas tran iddavg avg i(vdda) from=8u to=10u
let idd_na = -iddavg*1e9
print idd_na
meas tran clk_high max v(CLK) from=8u to=10u
.endc
.end

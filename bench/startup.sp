derelax start-up from power-down

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=3u

xdut VDDA VDDD 0 IREF VREFH VREFL EN D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save v(CLK)

.control
tran 20n 20u 0 20n
wrdata startup.dat v(CLK)
.endc
.end

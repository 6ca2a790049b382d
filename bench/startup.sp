derelax start-up from power-down

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=1.05m range2=0
.csparam tstop={ten+20u}

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

* time-step grid from the enable edge on
* Each corner of this source is a breakpoint, so the solver takes steps of at most 20 ns once EN
* rises and long ones through the power-down before it. It drives only its own resistor.
* A pulse source sets no breakpoints past its first period, a repeated PWL does.
vgrid grid 0 pwl(0 0 {ten} 0 {ten+20n} 1 {ten+40n} 0) r={ten}
rgrid grid 0 1meg

.save v(CLK) v(EN)

.control
tran 20n $&tstop 0 10u
wrdata startup.dat v(CLK) v(EN)
.endc
.end

derelax start-up from power-down

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=1.05m
.csparam tstop={ten+20u}

xdut VDDA VDDD 0 IREF VREFH VREFL EN D0 D1 D2 D3 D4 D5 D6 CLK derelax

* time-step grid from the enable edge on
* Each edge of this source is a breakpoint, so the solver takes steps of at most 20 ns once EN
* rises and long ones through the power-down before it. It drives only its own resistor.
vgrid grid 0 pulse(0 1 {ten} 10n 10n 0 20n)
rgrid grid 0 1meg

.save v(CLK) v(EN)

.control
tran 20n $&tstop 0 10u
wrdata startup.dat v(CLK) v(EN)
.endc
.end

derelax frequency of the whole circuit at one code, temperature and supply

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n stop=14u range2=0 periods=4
.csparam stop={stop}
.csparam periods={periods}

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save v(CLK)

.control
tran 2n $&stop 0 10n

* the window's periods after start-up
* The bias still lengthens these periods by up to 500 ppm (see drift.sp), which is small
* against the 1% that the model must meet.
let last = periods + 1
meas tran tstart when v(CLK)=0.5 rise=1 td=6u
meas tran tstop when v(CLK)=0.5 rise=$&last td=6u
let frequency = periods/(tstop - tstart)
echo point_frequency $&frequency
.endc
.end

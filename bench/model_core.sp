derelax timing capacitance and switching delay of the running core

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n range2=0

* whole circuit, the emitter sinks reached through ammeters
xbias VDDA VDDD 0 IREF VREFH EN RANGE D0 D1 D2 D3 D4 D5 D6 IBO SA SB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD derelax_bias
xcore VDDA 0 VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD
+ mvib_core
xout VDDA VDDD 0 IBO OUTP OUTN EN CLK out_stage
vsinka EA SA 0
vsinkb EB SB 0
.include load.inc

.save v(CLK) v(EA) v(EB) i(vsinka) i(vsinkb)

.control
tran 2n 12u 0 10n

* period over four periods after start-up
meas tran tstart when v(CLK)=0.5 rise=1 td=6u
meas tran tstop when v(CLK)=0.5 rise=5 td=6u
let period = (tstop - tstart)/4

* Take the ramp rate of the capacitor voltage across its middle half, rising and falling.
* The ramping emitter's wiring charges with the capacitor, so I0 over the rate is the
* capacitance that sets the period.
let vcap = v(EA) - v(EB)
meas tran up_low when vcap=-0.235 rise=1 td=6u
let after = up_low
meas tran up_high when vcap=0.235 rise=1 td=$&after
meas tran down_high when vcap=0.235 fall=1 td=6u
let after = down_high
meas tran down_low when vcap=-0.235 fall=1 td=$&after
let sinks = (i(vsinka) + i(vsinkb))/2
meas tran i0 avg sinks from=tstart to=tstop
let rate_up = 0.47/(up_high - up_low)
let rate_down = 0.47/(down_low - down_high)
echo core_point $&period $&i0 $&rate_up $&rate_down
.endc
.end

derelax timing capacitance and switching delay of the running core

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n range2=0 stop=12u periods=4
.csparam stop={stop}
.csparam periods={periods}
.csparam range2={range2}

* whole circuit, the emitter sinks reached through ammeters
xbias VDDA VDDD 0 IREF VREFH EN RANGE D0 D1 D2 D3 D4 D5 D6 IBO SA SB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD derelax_bias
xcore VDDA 0 VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD
+ mvib_core
xout VDDA VDDD 0 IBO OUTP OUTN EN CLK out_stage
vsinka EA SA 0
vsinkb EB SB 0
.include load.inc

.save v(CLK) v(EA) v(EB) i(vsinka) i(vsinkb) v(xcore.pa) v(xcore.pb)

.control
tran 2n $&stop 0 10n

* period over the window after start-up
let last = periods + 1
meas tran tstart when v(CLK)=0.5 rise=1 td=6u
meas tran tstop when v(CLK)=0.5 rise=$&last td=6u
let period = (tstop - tstart)/periods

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

* In range 2, take the lag of the C2 plates behind the emitters near each end of the ramp,
* which sets how much charge C2 has missed when the ramp turns
if range2 > 0
  let plates = v(xcore.pa) - v(xcore.pb)
  let lag = vcap - plates
  meas tran lag_up find lag when vcap=0.4 rise=1 td=6u
  meas tran lag_down find lag when vcap=-0.4 fall=1 td=6u
  echo core_lag $&lag_up $&lag_down
end
.endc
.end

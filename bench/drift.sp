derelax fixed-code drift over temperature

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n tight=0
* tight=1 reruns the bench with reltol 1e-5 and half the maximum step
.csparam tight={tight}

xdut VDDA VDDD 0 IREF VREFH VREFL EN D0 D1 D2 D3 D4 D5 D6 CLK derelax

* The load comes after the circuit, so that a mismatch sample draws the same values for the
* bias chain and the core as the same sample of drift_dc.
.include load.inc

.save v(CLK)

.control
* run each temperature and print its frequency for the box method
* The window starts 9 us in, after start-up and the bias settling that lengthens the
* first periods by up to 500 ppm, and holds 10 periods even at 0.9 MHz.
set maxstep = 20n
if tight > 0
  option reltol=1e-5
  set maxstep = 10n
end
foreach celsius -40 -15 10 35 60 85
  option temp=$celsius
  tran 20n 22u 0 $maxstep
  meas tran tfirst when v(CLK)=0.5 rise=1 td=9u
  meas tran tlast when v(CLK)=0.5 rise=11 td=9u
  meas tran tmid when v(CLK)=0.5 rise=6 td=9u
  * echo keeps six digits, so print the offset from 1 MHz in Hz and the period change in ppm
  * The change across the window is taken from the mean periods of its two halves, scaled by
  * 9/5 from their centres to its ends. Single periods scatter by up to 20 ppm with the time steps.
  let offset = 10/(tlast - tfirst) - 1e6
  let change = ((tlast - tmid) - (tmid - tfirst))/(tmid - tfirst)*1e6*9/5
  echo drift_point $celsius $&offset $&change
  destroy all
end
.endc
.end

derelax frequency at both ends of the analog supply

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n range2=0

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

.csparam range2={range2}

.save v(CLK)

.control
* Five periods a window: the two ends differ by about 100 ppm, and a window of five periods
* reads a frequency to a few ppm. Each run ends after the window's last edge at 0.85 MHz in
* range 1 and 0.2125 MHz in range 2, the untrimmed rows' least frequencies. Range 2 ramps four
* times slower, so its steps may be twice as long.
set periods = 5
set tstop = 17u
set maxstep = 20n
if range2 > 0
  set periods = 4
  set tstop = 34u
  set maxstep = 40n
end
let last = $periods + 1
* Each window starts 9 us in, after the bias settling that lengthens the first periods.
* low end of the range
alter vdda dc=3.0
tran 20n $tstop 0 $maxstep
meas tran tlowfirst when v(CLK)=0.5 rise=1 td=9u
meas tran tlowlast when v(CLK)=0.5 rise=$&last td=9u
let f_low_mhz = $periods/(tlowlast - tlowfirst)/1e6
print f_low_mhz
set low_frequency = $&f_low_mhz
destroy all

* high end of the range
alter vdda dc=3.6
tran 20n $tstop 0 $maxstep
meas tran thighfirst when v(CLK)=0.5 rise=1 td=9u
meas tran thighlast when v(CLK)=0.5 rise=$&last td=9u
let f_high_mhz = $periods/(thighlast - thighfirst)/1e6
print f_high_mhz
let f_low_again = $low_frequency
let sens_pct_per_v = abs(f_high_mhz - f_low_again)/((f_high_mhz + f_low_again)/2)/0.6*100
print sens_pct_per_v
.endc
.end

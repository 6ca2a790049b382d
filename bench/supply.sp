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
* range 2 takes eight periods of 4 us
set periods = 10
set tstop = 22u
if range2 > 0
  set periods = 8
  set tstop = 48u
end
let last = $periods + 1
* Each window starts 9 us in, after the bias settling that lengthens the first periods.
* low end of the range
alter vdda dc=3.0
tran 20n $tstop 0 20n
meas tran tlowfirst when v(CLK)=0.5 rise=1 td=9u
meas tran tlowlast when v(CLK)=0.5 rise=$&last td=9u
let f_low_mhz = $periods/(tlowlast - tlowfirst)/1e6
print f_low_mhz
set low_frequency = $&f_low_mhz
destroy all

* high end of the range
alter vdda dc=3.6
tran 20n $tstop 0 20n
meas tran thighfirst when v(CLK)=0.5 rise=1 td=9u
meas tran thighlast when v(CLK)=0.5 rise=$&last td=9u
let f_high_mhz = $periods/(thighlast - thighfirst)/1e6
print f_high_mhz
let f_low_again = $low_frequency
let sens_pct_per_v = abs(f_high_mhz - f_low_again)/((f_high_mhz + f_low_again)/2)/0.6*100
print sens_pct_per_v
.endc
.end

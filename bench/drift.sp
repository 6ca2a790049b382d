derelax fixed-code drift over temperature

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n

xdut VDDA VDDD 0 IREF VREFH VREFL EN D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save v(CLK)

.control
* run each temperature and print its frequency for the box method
foreach celsius -40 -15 10 35 60 85
  option temp=$celsius
  tran 20n 20u 0 20n
  meas tran tfirst when v(CLK)=0.5 rise=4
  meas tran tlast when v(CLK)=0.5 rise=14
  * echo keeps six digits, so print the offset from 1 MHz in Hz
  let offset = 10/(tlast - tfirst) - 1e6
  echo drift_point $celsius $&offset
  destroy all
end
.endc
.end

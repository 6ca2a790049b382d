derelax power-down current

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=0 ten=100n

xdut VDDA VDDD 0 IREF VREFH VREFL EN D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save i(vdda) v(CLK)

.control
* run 20 ms after power-down and average the last half
* Run this long because the cell tail line NT and the core nodes float once EN falls. NT drains
* only through its own diode, so its five mirrors draw a VDDA current that falls about as 1/t and
* is still 3 to 9 times the floor at 10 us. Nothing switches, so the step grows to 100 us.
tran 10u 20m 0 100u
meas tran iddavg avg i(vdda) from=10m to=20m
let idd_na = -iddavg*1e9
print idd_na

* compare the two halves of the window to show that the current has settled
meas tran iddearly avg i(vdda) from=10m to=15m
meas tran iddlate avg i(vdda) from=15m to=20m
let idd_change_pct = 100*(iddlate - iddearly)/iddavg
print idd_change_pct

meas tran clk_high max v(CLK) from=10m to=20m
.endc
.end

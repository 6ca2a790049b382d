derelax operating point over temperature

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=0 ten=100n range2=0

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

.control
* solve the running operating point at every 5 C
* reset reloads the circuit, so no point starts from the solution of the one before it.
* A point that fails prints no result line, which the script counts as a failure.
set temperatures = ( -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 )
foreach celsius $temperatures
  reset
  option temp=$celsius
  echo op_point_begin $celsius
  op
  echo op_point_result $celsius $&v(xdut.xa) $&v(xdut.xb) $&v(xdut.ea) $&v(xdut.xout.compare) $&i(vdda)
  echo op_point_end $celsius
  destroy all
end

* report how many points were run
let op_points = $#temperatures
print op_points
.endc
.end

derelax switching thresholds and charging current at one temperature and supply

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=100n

.include fold.inc

.control
dc vsweep 0 1 0.002
let vcap = v(EA) - v(EB)
wrdata fold i(vdrive) vcap i(vsinka) i(vsinkb)
.endc
.end

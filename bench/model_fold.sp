derelax switching thresholds and charging current at one temperature and supply

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=100n range2=0

.include fold.inc

.control
* sweep out from zero drive current, the balance point, to each end, as drift_dc does
* A sweep that started at the end of -4.6 uA failed its operating point at tt, 27 C and 3.6 V
* once Magic had listed the wiring capacitors in another order.
dc vsweep 0.5 0 -0.002
let vcap = v(EA) - v(EB)
wrdata fold_falling i(vdrive) vcap i(vsinka) i(vsinkb)
dc vsweep 0.5 1 0.002
let vcap = v(EA) - v(EB)
wrdata fold_rising i(vdrive) vcap i(vsinka) i(vsinkb)
.endc
.end

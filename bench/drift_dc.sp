derelax drift from DC sweeps of the charging current and both switching thresholds

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=100n range2=0

.include fold.inc

.control
foreach celsius -40 27 85
  alterparam celsius=$celsius
  reset
  option temp=$celsius
  * sweep out from zero drive current, the balance point, to each end
  * A sweep started at either end failed its first operating point at -40 C in some samples.
  dc vsweep 0.5 0 -0.002
  let vcap = v(EA) - v(EB)
  wrdata fold_falling_$celsius i(vdrive) vcap i(vsinka) i(vsinkb)
  dc vsweep 0.5 1 0.002
  let vcap = v(EA) - v(EB)
  wrdata fold_rising_$celsius i(vdrive) vcap i(vsinka) i(vsinkb)
end
.endc
.end

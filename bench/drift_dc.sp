derelax drift from DC sweeps of the charging current and both switching thresholds

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=100n direction=1

* bias chain and core, the emitter sinks reached through ammeters
xbias VDDA VDDD 0 IREF VREFH EN D0 D1 D2 D3 D4 D5 D6 IBO SA SB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP derelax_bias
xcore VDDA 0 VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP mvib_core
vibo IBO 0 0.8
vsinka EA SA 0
vsinkb EB SB 0

* Drive the emitters apart from outside the hysteresis to past a fold. A plain sweep
* cannot start inside the hysteresis on the right branch, so the sweep variable is
* mapped to spend a quarter of its steps reaching 0.42 V and the rest at 1 mV a step.
vfold EA EDRIVE 0
bdrive EDRIVE EB v = {direction}*pwl(v(sweep), 0,-0.55, 0.25,0.42, 1,0.53)
vsweep sweep 0 0

.control
foreach celsius -40 27 85
  alterparam direction=1
  reset
  option temp=$celsius
  dc vsweep 0 1 0.0068
  let vdrive = v(EA) - v(EB)
  wrdata fold_up_$celsius vdrive i(vfold) i(vsinka) i(vsinkb)
  alterparam direction=-1
  reset
  option temp=$celsius
  dc vsweep 0 1 0.0068
  let vdrive = v(EA) - v(EB)
  wrdata fold_down_$celsius vdrive i(vfold) i(vsinka) i(vsinkb)
end
.endc
.end

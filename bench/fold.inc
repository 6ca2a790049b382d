* derelax core in its bias, driven by a current across the emitters

* bias chain and core, the emitter sinks reached through ammeters
xbias VDDA VDDD 0 IREF VREFH EN RANGE D0 D1 D2 D3 D4 D5 D6 IBO SA SB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD derelax_bias
xcore VDDA 0 VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD
+ mvib_core
vibo IBO 0 0.8
vsinka EA SA 0
vsinkb EB SB 0

* Drive a current across the emitters instead of a voltage. The sweep then passes both
* folds without the jump to the other branch that stopped voltage-driven sweeps in the cold.
* Each switching threshold is an extremum of v(EA) - v(EB), reached near 0.8 I0 either way,
* where the steps are 5 nA.
bdrive EB ED i = pwl(v(sweep), 0,-4.6u, 0.04,-4.5u, 0.4,-3.6u, 0.6,3.6u, 0.96,4.5u, 1,4.6u)
vdrive ED EA 0
vsweep sweep 0 0

* Allow 500 Newton iterations a sweep point instead of 50. With 50 and with 200, single
* samples stopped at -40 C near zero current ('timestep too small' at the replica stack).
.option itl2=500

* Start near the solution where QB is nearly off. Without a hint the first point failed to
* converge in some mismatch samples. The levels follow the temperature.
.param celsius=27
.nodeset v(XA)={1.877 - 0.0030*(celsius - 27)} v(XB)={2.431 - 0.0028*(celsius - 27)}
+ v(OUTP)={1.780 - 0.0014*(celsius - 27)} v(OUTN)={1.224 - 0.0016*(celsius - 27)}
+ v(LTOP)={2.543 - 0.0044*(celsius - 27)} v(EA)=1.11 v(EB)=0.64

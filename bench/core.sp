mvib_core oscillation with its own bias and output stage

.include ../netlist/core_bias.sp
.include ../netlist/mvib_core.sp
.include ../netlist/out_stage.sp
.include load.inc
.param vdd=3.3 vddd=1.2

* supplies and references
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven EN 0 {vddd}
vrefh refhsource 0 1.10
rrefh refhsource VREFH 1k
vrefl reflsource 0 0.60
rrefl reflsource VREFL 1k

* mid-code charging current and output-stage bias, each with 10 MOhm and 1 pF of source impedance
* IM starts at 50 ns, so that the core leaves its balance point through its own asymmetry
iim VDDA IM pwl(0 0 50n 0 100n 5u)
rimsource VDDA IM 10meg
cimsource VDDA IM 1p
iibo VDDA IBO 5u
ribosource VDDA IBO 10meg
cibosource VDDA IBO 1p

xbias VDDA 0 IM NM PM EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP NT core_bias
xcore VDDA 0 VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP 0 0 VDDA VDDA mvib_core
xout VDDA VDDD 0 IBO OUTP OUTN EN CLK out_stage

.save v(CLK) v(EA) v(EB)

.control
tran 20n 14u 0 20n
meas tran tstart when v(CLK)=0.5 rise=4
meas tran tstop when v(CLK)=0.5 rise=12
let f_mhz = 8/(tstop - tstart)/1e6
print f_mhz
.endc
.end

derelax charging current over every code

.include ../netlist/derelax.sp
.include stimulus.inc
.param vdd=3.3 vddd=1.2

* everything up to the core, its core-side nodes held at their running levels
xdut VDDA VDDD 0 IREF VREFH EN D0 D1 D2 D3 D4 D5 D6 IBO SA SB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP derelax_bias
vibo IBO 0 0.8
vsa SA 0 0.9
vsb SB 0 0.9
voutp OUTP 0 1.5
voutn OUTN 0 1.5
vxa XA 0 {vdd-0.7}
vxb XB 0 {vdd-0.7}
vya YA 0 0.45
vyb YB 0 0.45
vltop LTOP 0 {vdd-0.4}
vrq RQ 0 1.8
vyr YR 0 0.45

* enable, and a binary count of 0.5 us a code through 1 kOhm
ven ensource 0 {vddd}
ren ensource EN 1k
vd0 d0source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
vd1 d1source 0 pulse(0 {vddd} 1u 1n 1n 999n 2u)
vd2 d2source 0 pulse(0 {vddd} 2u 1n 1n 1999n 4u)
vd3 d3source 0 pulse(0 {vddd} 4u 1n 1n 3999n 8u)
vd4 d4source 0 pulse(0 {vddd} 8u 1n 1n 7999n 16u)
vd5 d5source 0 pulse(0 {vddd} 16u 1n 1n 15999n 32u)
vd6 d6source 0 pulse(0 {vddd} 32u 1n 1n 31999n 64u)
rd0 d0source D0 1k
rd1 d1source D1 1k
rd2 d2source D2 1k
rd3 d3source D3 1k
rd4 d4source D4 1k
rd5 d5source D5 1k
rd6 d6source D6 1k

.save i(vsa)

* Backward Euler: at some bit edges the second-order gear method fails to converge
* ('timestep too small'), and this bench needs no accuracy in time.
.options maxord=1

.control
tran 50n 64u 0 50n
let charging = -i(vsa)
wrdata dac.dat charging
.endc
.end

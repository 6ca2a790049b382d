derelax charging current over every code

.include ../netlist/derelax.sp
.include stimulus.inc
.param vdd=3.3 vddd=1.2

* bias chain, DAC and core bias, the core side held at its running levels
xpd ENA ENAB VDDA 0 PB PC NM PM IREF CGDRAIN GQ GP NT pd_switch
xbank VDDA 0 VREFH IREF PB PC IBO CGDRAIN bias_bank
xdac VDDA 0 PB PC IM DH0 DH1 DH2 DH3 DH4 DH5 DH6 DL0 DL1 DL2 DL3 DL4 DL5 DL6 trim_dac
xcb VDDA 0 IM NM PM SA SB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP NT core_bias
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

* enable at VDDA level through 1 kOhm
vena enasource 0 {vdd}
rena enasource ENA 1k
venab enabsource 0 0
renab enabsource ENAB 1k

* code bits at VDDA levels, as the level shifters give them, through 1 kOhm
* A binary count of 0.5 us a code. The level shifters are left out: with their latches
* the transient stopped at some bit edges with 'timestep too small'.
vdh0 dh0source 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
vdh1 dh1source 0 pulse(0 {vdd} 1000n 1n 1n 999n 2u)
vdh2 dh2source 0 pulse(0 {vdd} 2000n 1n 1n 1999n 4u)
vdh3 dh3source 0 pulse(0 {vdd} 4000n 1n 1n 3999n 8u)
vdh4 dh4source 0 pulse(0 {vdd} 8000n 1n 1n 7999n 16u)
vdh5 dh5source 0 pulse(0 {vdd} 16000n 1n 1n 15999n 32u)
vdh6 dh6source 0 pulse(0 {vdd} 32000n 1n 1n 31999n 64u)
vdl0 dl0source 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
vdl1 dl1source 0 pulse({vdd} 0 1000n 1n 1n 999n 2u)
vdl2 dl2source 0 pulse({vdd} 0 2000n 1n 1n 1999n 4u)
vdl3 dl3source 0 pulse({vdd} 0 4000n 1n 1n 3999n 8u)
vdl4 dl4source 0 pulse({vdd} 0 8000n 1n 1n 7999n 16u)
vdl5 dl5source 0 pulse({vdd} 0 16000n 1n 1n 15999n 32u)
vdl6 dl6source 0 pulse({vdd} 0 32000n 1n 1n 31999n 64u)
rdh0 dh0source DH0 1k
rdh1 dh1source DH1 1k
rdh2 dh2source DH2 1k
rdh3 dh3source DH3 1k
rdh4 dh4source DH4 1k
rdh5 dh5source DH5 1k
rdh6 dh6source DH6 1k
rdl0 dl0source DL0 1k
rdl1 dl1source DL1 1k
rdl2 dl2source DL2 1k
rdl3 dl3source DL3 1k
rdl4 dl4source DL4 1k
rdl5 dl5source DL5 1k
rdl6 dl6source DL6 1k

.save i(vsa)

.control
tran 50n 64u 0 50n
let charging = -i(vsa)
wrdata dac.dat charging
.endc
.end

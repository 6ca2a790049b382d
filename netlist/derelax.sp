* derelax analog top level

.include level_up.sp
.include pd_switch.sp
.include range_switch.sp
.include bias_bank.sp
.include trim_dac.sp
.include core_bias.sp
.include mvib_core.sp
.include out_stage.sp

* Everything but the multivibrator and the output stage. The emitter sinks end on SA and SB,
* which derelax joins to the core's emitters, so a bench can put ammeters between them.
.subckt derelax_bias VDDA VDDD VSS IREF VREFH EN RANGE D0 D1 D2 D3 D4 D5 D6 IBO SA SB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD

* enable and code to VDDA levels
xlen EN ENA ENAB VDDA VDDD VSS level_up
xld0 D0 DH0 DL0 VDDA VDDD VSS level_up
xld1 D1 DH1 DL1 VDDA VDDD VSS level_up
xld2 D2 DH2 DL2 VDDA VDDD VSS level_up
xld3 D3 DH3 DL3 VDDA VDDD VSS level_up
xld4 D4 DH4 DL4 VDDA VDDD VSS level_up
xld5 D5 DH5 DL5 VDDA VDDD VSS level_up
xld6 D6 DH6 DL6 VDDA VDDD VSS level_up

* range straight to the analog side, so that it acts with the crystal off
xlrg RANGE RNG RNGB VDDA VDDD VSS level_up
xrng RNG CON CONB HOLD VDDA VSS range_switch

* reference, trim and core currents
xpd ENA ENAB VDDA VSS PB PC NM PM IREF CGDRAIN GQ GP NT pd_switch
xbank VDDA VSS VREFH IREF PB PC IBO CGDRAIN bias_bank
xdac VDDA VSS PB PC IM DH0 DH1 DH2 DH3 DH4 DH5 DH6 DL0 DL1 DL2 DL3 DL4 DL5 DL6 trim_dac
xcb VDDA VSS IM NM PM SA SB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP NT core_bias

.ends derelax_bias

.subckt derelax VDDA VDDD VSS IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK

xbias VDDA VDDD VSS IREF VREFH EN RANGE D0 D1 D2 D3 D4 D5 D6 IBO EA EB OUTP OUTN
+ XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD derelax_bias
xcore VDDA VSS VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP ENAB CON CONB HOLD
+ mvib_core
xout VDDA VDDD VSS IBO OUTP OUTN EN CLK out_stage

.ends derelax

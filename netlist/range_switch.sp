* derelax range switch

.subckt range_switch RNG CON CONB HOLD VDDA VSS

* delay the range line
* Two long inverters give a few ns between the hold and connect lines. Each line changes only
* when both RNG and its delayed copy agree, so the hold switches open before the gates close
* and the gates open before the hold switches close.
XPD1 rngb RNG VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XND1 rngb RNG VSS VSS sg13_hv_nmos w=0.5u l=4u
XPD2 rngd rngb VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XND2 rngd rngb VSS VSS sg13_hv_nmos w=0.5u l=4u

* connect lines: CONB = NAND(RNG, rngd), CON its inverse
XPC1 CONB RNG VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XPC2 CONB rngd VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XNC1 CONB RNG nc VSS sg13_hv_nmos w=1u l=0.45u
XNC2 nc rngd VSS VSS sg13_hv_nmos w=1u l=0.45u
XPCO CON CONB VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XNCO CON CONB VSS VSS sg13_hv_nmos w=1u l=0.45u

* hold line: NOR(RNG, rngd)
XPH1 ph RNG VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XPH2 HOLD rngd ph VDDA sg13_hv_pmos w=2u l=0.45u
XNH1 HOLD RNG VSS VSS sg13_hv_nmos w=1u l=0.45u
XNH2 HOLD rngd VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends range_switch

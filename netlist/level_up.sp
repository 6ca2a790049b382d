* derelax level shifter

.subckt level_up IN OUT OUTB VDDA VDDD VSS

* invert the input
XINV inb IN VDDD VSS sg13g2_inv_1

* pull down one side
* The input pair must overpower the latch with only 1.08 V of gate drive, so the latch devices are long.
XNLEFT left IN VSS VSS sg13_hv_nmos w=4u l=0.45u      ; 9 squares against 0.25 of the latch
XNRIGHT right inb VSS VSS sg13_hv_nmos w=4u l=0.45u

* latch the state
XPLEFT left right VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XPRIGHT right left VDDA VDDA sg13_hv_pmos w=0.5u l=2u

* buffer both sides
XPOUT OUT left VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XNOUT OUT left VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPOUTB OUTB right VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XNOUTB OUTB right VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends level_up

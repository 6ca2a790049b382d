* derelax bias bank

* mirror unit
* Two stacked devices because L stops at 10 um. The finger equals the DAC's unit, so that a DAC
* unit copies exactly one sixtieth of IREF.
.subckt bias_bank_unit D G S B fingers=1
XA mid G S B sg13_hv_pmos w={0.55u*fingers} l=7.5u ng={fingers}   ; 8.25 um2 a finger, Vov 0.5 V for matching
XB D G mid B sg13_hv_pmos w={0.55u*fingers} l=7.5u ng={fingers}
.ends bias_bank_unit

.subckt bias_bank VDDA VSS VREFH IREF PB PC IBO CGDRAIN

* hold IREF near 0.4 V
* Keep this device wide enough to sit near weak inversion, so the pin follows VREFH less one threshold at any VDDA.
XCG CGDRAIN VREFH IREF VSS sg13_hv_nmos w=40u l=0.5u ng=4

* mirror the reference in 60 fingers
* Fingers, not m. The kit's W and L mismatch draws are not scaled by m, so one m=60 device would
* keep about four times the beta sigma of 60 units, while a 60-finger pair draws W on 33 um.
XREF refcascode PB VDDA VDDA bias_bank_unit fingers=60
XREFC PB PC refcascode VDDA sg13_hv_pmos w=2u l=1u m=60      ; near weak inversion to save headroom

* drop the cascode gate below PB
* The drop must exceed the cascode's Vov plus its body effect, or the unit pairs leave saturation.
XRCAS PB PC VSS rppd w=0.5u l=70u                             ; 36 kOhm, 0.36 V at 10 uA

* feed the output stage in 30 fingers
XIBO ibocascode PB VDDA VDDA bias_bank_unit fingers=30
XIBOC IBO PC ibocascode VDDA sg13_hv_pmos w=2u l=1u m=30

* load the gate lines
XWPB PB VSS cparasitic c=20f
XWPC PC VSS cparasitic c=20f

.ends bias_bank

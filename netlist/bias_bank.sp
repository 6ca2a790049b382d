* derelax bias bank

.subckt bias_bank VDDA VSS VREFH IREF PB PC IBO CGDRAIN

* hold IREF near 0.4 V
* Keep this device wide enough to sit near weak inversion, so the pin follows VREFH less one threshold at any VDDA.
XCG CGDRAIN VREFH IREF VSS sg13_hv_nmos w=40u l=0.5u ng=4

* mirror the reference in 60 units
* A single draw at m=60 has the sigma of 60 averaged units, and the diode is never split.
XREFA refmid PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u m=60   ; 495 um2 a half, Vov 0.5 V for matching
XREFB refcascode PB refmid VDDA sg13_hv_pmos w=0.55u l=7.5u m=60
XREFC PB PC refcascode VDDA sg13_hv_pmos w=2u l=1u m=60      ; near weak inversion to save headroom

* drop the cascode gate below PB
* The drop must exceed the cascode's Vov plus its body effect, or the unit pairs leave saturation.
XRCAS PB PC VSS rppd w=0.5u l=70u                             ; 36 kOhm, 0.36 V at 10 uA

* feed the output stage
XIBOA ibomid PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u m=30
XIBOB ibocascode PB ibomid VDDA sg13_hv_pmos w=0.55u l=7.5u m=30
XIBOC IBO PC ibocascode VDDA sg13_hv_pmos w=2u l=1u m=30

* load the gate lines
XWPB PB VSS cparasitic c=20f
XWPC PC VSS cparasitic c=20f

.ends bias_bank

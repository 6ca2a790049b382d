* derelax bias bank

* mirror unit
* Two stacked devices because L stops at 10 um. The unit equals the DAC's, so that a DAC unit
* copies exactly one sixtieth of IREF.
.subckt bias_bank_unit D G S B
XA mid G S B sg13_hv_pmos w=0.55u l=7.5u   ; 8.25 um2 a unit, Vov 0.5 V for matching
XB D G mid B sg13_hv_pmos w=0.55u l=7.5u
.ends bias_bank_unit

.subckt bias_bank VDDA VSS VREFH IREF PB PC IBO CGDRAIN

* hold IREF near 0.4 V
* Keep this device wide enough to sit near weak inversion, so the pin follows VREFH less one threshold at any VDDA.
XCG CGDRAIN VREFH IREF VSS sg13_hv_nmos w=40u l=0.5u ng=4

* mirror the reference in 60 units
* Each unit is its own instance. The kit's W and L mismatch draws are not scaled by m, so one
* m=60 device would keep about four times the beta sigma of 60 separate units.
XREF01 refcascode PB VDDA VDDA bias_bank_unit
XREF02 refcascode PB VDDA VDDA bias_bank_unit
XREF03 refcascode PB VDDA VDDA bias_bank_unit
XREF04 refcascode PB VDDA VDDA bias_bank_unit
XREF05 refcascode PB VDDA VDDA bias_bank_unit
XREF06 refcascode PB VDDA VDDA bias_bank_unit
XREF07 refcascode PB VDDA VDDA bias_bank_unit
XREF08 refcascode PB VDDA VDDA bias_bank_unit
XREF09 refcascode PB VDDA VDDA bias_bank_unit
XREF10 refcascode PB VDDA VDDA bias_bank_unit
XREF11 refcascode PB VDDA VDDA bias_bank_unit
XREF12 refcascode PB VDDA VDDA bias_bank_unit
XREF13 refcascode PB VDDA VDDA bias_bank_unit
XREF14 refcascode PB VDDA VDDA bias_bank_unit
XREF15 refcascode PB VDDA VDDA bias_bank_unit
XREF16 refcascode PB VDDA VDDA bias_bank_unit
XREF17 refcascode PB VDDA VDDA bias_bank_unit
XREF18 refcascode PB VDDA VDDA bias_bank_unit
XREF19 refcascode PB VDDA VDDA bias_bank_unit
XREF20 refcascode PB VDDA VDDA bias_bank_unit
XREF21 refcascode PB VDDA VDDA bias_bank_unit
XREF22 refcascode PB VDDA VDDA bias_bank_unit
XREF23 refcascode PB VDDA VDDA bias_bank_unit
XREF24 refcascode PB VDDA VDDA bias_bank_unit
XREF25 refcascode PB VDDA VDDA bias_bank_unit
XREF26 refcascode PB VDDA VDDA bias_bank_unit
XREF27 refcascode PB VDDA VDDA bias_bank_unit
XREF28 refcascode PB VDDA VDDA bias_bank_unit
XREF29 refcascode PB VDDA VDDA bias_bank_unit
XREF30 refcascode PB VDDA VDDA bias_bank_unit
XREF31 refcascode PB VDDA VDDA bias_bank_unit
XREF32 refcascode PB VDDA VDDA bias_bank_unit
XREF33 refcascode PB VDDA VDDA bias_bank_unit
XREF34 refcascode PB VDDA VDDA bias_bank_unit
XREF35 refcascode PB VDDA VDDA bias_bank_unit
XREF36 refcascode PB VDDA VDDA bias_bank_unit
XREF37 refcascode PB VDDA VDDA bias_bank_unit
XREF38 refcascode PB VDDA VDDA bias_bank_unit
XREF39 refcascode PB VDDA VDDA bias_bank_unit
XREF40 refcascode PB VDDA VDDA bias_bank_unit
XREF41 refcascode PB VDDA VDDA bias_bank_unit
XREF42 refcascode PB VDDA VDDA bias_bank_unit
XREF43 refcascode PB VDDA VDDA bias_bank_unit
XREF44 refcascode PB VDDA VDDA bias_bank_unit
XREF45 refcascode PB VDDA VDDA bias_bank_unit
XREF46 refcascode PB VDDA VDDA bias_bank_unit
XREF47 refcascode PB VDDA VDDA bias_bank_unit
XREF48 refcascode PB VDDA VDDA bias_bank_unit
XREF49 refcascode PB VDDA VDDA bias_bank_unit
XREF50 refcascode PB VDDA VDDA bias_bank_unit
XREF51 refcascode PB VDDA VDDA bias_bank_unit
XREF52 refcascode PB VDDA VDDA bias_bank_unit
XREF53 refcascode PB VDDA VDDA bias_bank_unit
XREF54 refcascode PB VDDA VDDA bias_bank_unit
XREF55 refcascode PB VDDA VDDA bias_bank_unit
XREF56 refcascode PB VDDA VDDA bias_bank_unit
XREF57 refcascode PB VDDA VDDA bias_bank_unit
XREF58 refcascode PB VDDA VDDA bias_bank_unit
XREF59 refcascode PB VDDA VDDA bias_bank_unit
XREF60 refcascode PB VDDA VDDA bias_bank_unit
XREFC PB PC refcascode VDDA sg13_hv_pmos w=2u l=1u m=60      ; near weak inversion to save headroom

* drop the cascode gate below PB
* The drop must exceed the cascode's Vov plus its body effect, or the unit pairs leave saturation.
XRCAS PB PC VSS rppd w=0.5u l=70u                             ; 36 kOhm, 0.36 V at 10 uA

* feed the output stage in 30 units
XIBO01 ibocascode PB VDDA VDDA bias_bank_unit
XIBO02 ibocascode PB VDDA VDDA bias_bank_unit
XIBO03 ibocascode PB VDDA VDDA bias_bank_unit
XIBO04 ibocascode PB VDDA VDDA bias_bank_unit
XIBO05 ibocascode PB VDDA VDDA bias_bank_unit
XIBO06 ibocascode PB VDDA VDDA bias_bank_unit
XIBO07 ibocascode PB VDDA VDDA bias_bank_unit
XIBO08 ibocascode PB VDDA VDDA bias_bank_unit
XIBO09 ibocascode PB VDDA VDDA bias_bank_unit
XIBO10 ibocascode PB VDDA VDDA bias_bank_unit
XIBO11 ibocascode PB VDDA VDDA bias_bank_unit
XIBO12 ibocascode PB VDDA VDDA bias_bank_unit
XIBO13 ibocascode PB VDDA VDDA bias_bank_unit
XIBO14 ibocascode PB VDDA VDDA bias_bank_unit
XIBO15 ibocascode PB VDDA VDDA bias_bank_unit
XIBO16 ibocascode PB VDDA VDDA bias_bank_unit
XIBO17 ibocascode PB VDDA VDDA bias_bank_unit
XIBO18 ibocascode PB VDDA VDDA bias_bank_unit
XIBO19 ibocascode PB VDDA VDDA bias_bank_unit
XIBO20 ibocascode PB VDDA VDDA bias_bank_unit
XIBO21 ibocascode PB VDDA VDDA bias_bank_unit
XIBO22 ibocascode PB VDDA VDDA bias_bank_unit
XIBO23 ibocascode PB VDDA VDDA bias_bank_unit
XIBO24 ibocascode PB VDDA VDDA bias_bank_unit
XIBO25 ibocascode PB VDDA VDDA bias_bank_unit
XIBO26 ibocascode PB VDDA VDDA bias_bank_unit
XIBO27 ibocascode PB VDDA VDDA bias_bank_unit
XIBO28 ibocascode PB VDDA VDDA bias_bank_unit
XIBO29 ibocascode PB VDDA VDDA bias_bank_unit
XIBO30 ibocascode PB VDDA VDDA bias_bank_unit
XIBOC IBO PC ibocascode VDDA sg13_hv_pmos w=2u l=1u m=30

* load the gate lines
XWPB PB VSS cparasitic c=20f
XWPC PC VSS cparasitic c=20f

.ends bias_bank

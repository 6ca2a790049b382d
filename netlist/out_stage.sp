* derelax output stage

.subckt out_stage VDDA VDDD VSS IBO OUTP OUTN EN CLK

* mirror IBO into the tail
* 8 um2 each, Vov about 0.2 V, so the tail stays saturated down to 0.3 V
XBIAS IBO IBO VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XTAIL TAIL IBO VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* input pair
* 1.1 V of V_GS with body effect keeps the tail above 0.55 V at a common mode of 1.5 V
XINP LOADP OUTP TAIL VSS sg13_hv_nmos w=4u l=1u ng=1
XINN LOADN OUTN TAIL VSS sg13_hv_nmos w=4u l=1u ng=1

* diode loads and half-size copies
* Near weak inversion V_SG stays below 1 V, so the pair drains sit 0.13 V above
* the tail at a common mode of 2.9 V and VDDA 3.0 V (slow, -40 C)
XLOADP LOADP LOADP VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XLOADN LOADN LOADN VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XCOPYP SENSEP LOADP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1
XCOPYN SENSEN LOADN VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1

* current comparator on VDDD
* The diodes hold SENSEP and SENSEN below 0.5 V, so no lv gate sees VDDA
XSENSEP SENSEP SENSEP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XSENSEN SENSEN SENSEN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XSINK COMPARE SENSEP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XFOLD MIRROR SENSEN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMIRROR MIRROR MIRROR VDDD VDDD sg13_lv_pmos w=2u l=1u ng=1
XSOURCE COMPARE MIRROR VDDD VDDD sg13_lv_pmos w=2u l=1u ng=1

* hysteresis
* A switched copy adds to whichever side is winning, which gives about 40 mV of input
* hysteresis and keeps the slow input edge from chattering. The static half-size copy on the
* source side puts both trip points above zero (+20 and +60 mV at tt), so the core's balance
* point, where the operating point is solved, lies outside the window. Inside it the
* comparator has two DC states, and the solver fell between them at some temperatures.
* CLK is the inverse of COMPARE, so it switches the copies.
XOFFSET COMPARE MIRROR VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1
XHOLDUP HOLDUP MIRROR VDDD VDDD sg13_lv_pmos w=1u l=1u ng=1
XHOLDUPSW COMPARE CLK HOLDUP VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XHOLDDOWN HOLDDOWN SENSEP VSS VSS sg13_lv_nmos w=0.25u l=1u ng=1
XHOLDDOWNSW COMPARE CLK HOLDDOWN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* pull COMPARE high in power-down, which holds CLK low
* Without IBO every comparator node floats. One inverter drives CLK, because every gate
* between COMPARE and CLK added about 30 time points to each CLK edge of the whole circuit.
XPULLUP COMPARE EN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* drive CLK
XDRIVE CLK COMPARE VDDD VSS sg13g2_inv_2

* wire loads
XWTAIL TAIL VSS cparasitic c=3f
XWLOADP LOADP VSS cparasitic c=3f
XWLOADN LOADN VSS cparasitic c=3f
XWSENSEP SENSEP VSS cparasitic c=5f
XWSENSEN SENSEN VSS cparasitic c=5f
XWMIRROR MIRROR VSS cparasitic c=2f
XWCOMPARE COMPARE VSS cparasitic c=2f
XWCLK CLK VSS cparasitic c=5f

.ends out_stage

* derelax core bias

* I0 mirror device
* Three devices in series stand for one of w=10u l=22u, because the kit's models stop at L = 10 um.
* The drain device is the longest of the three, which gives the lowest sink knee.
.subckt core_bias_mirror D G S B
XD D G upper B sg13_hv_nmos w=10u l=10u
XM upper G lower B sg13_hv_nmos w=10u l=6u
XS lower G S B sg13_hv_nmos w=10u l=6u
.ends core_bias_mirror

.subckt core_bias VDDA VSS IM NM PM SA SB BA BB XA XB YA YB LTOP RQ YR GQ GP NT

* input diode
* the resistor keeps NM a separate line, so that power-down can clamp it while IM floats
XRIM IM NM VSS rppd w=1u l=20u
* 220 um2, Vov 0.5 V for matching
XN0 NM NM VSS VSS core_bias_mirror

* emitter sinks
* knee 0.38 V at ss and -40 C, below VREFL
XNSA SA NM VSS VSS core_bias_mirror
XNSB SB NM VSS VSS core_bias_mirror

* follower sinks
XNFA BA NM VSS VSS core_bias_mirror
XNFB BB NM VSS VSS core_bias_mirror

* PMOS reference
XNP PM NM VSS VSS core_bias_mirror
XP0 PM PM VDDA VDDA sg13_hv_pmos w=25u l=1u

* collector sources
* short for little capacitance on XA and XB
XPXA XA PM VDDA VDDA sg13_hv_pmos w=25u l=1u
XPXB XB PM VDDA VDDA sg13_hv_pmos w=25u l=1u

* stack top line
* LTOP sits 0.15 V under VDDA at 3.0 V and -40 C. A 1 um source there ran 2.5% low and
* regained it at 3.6 V, which lifted the low threshold and set the supply sensitivity at the
* slow corner. The stack gets a 4 um pair on a line of its own, which moves by 0.9% over the
* supply range there.
XNL PL NM VSS VSS core_bias_mirror
XPL0 PL PL VDDA VDDA sg13_hv_pmos w=100u l=4u
XPLT LTOP PL VDDA VDDA sg13_hv_pmos w=100u l=4u

* tail line
XPNT NT PM VDDA VDDA sg13_hv_pmos w=25u l=1u
* weak inversion, YA falls to 0.35 V at 3.0 V and -40 C
XNT NT NT VSS VSS sg13_hv_nmos w=25u l=2u

* cell tails, 2 I0 each
XNTA1 YA NT VSS VSS sg13_hv_nmos w=25u l=2u
XNTA2 YA NT VSS VSS sg13_hv_nmos w=25u l=2u
XNTB1 YB NT VSS VSS sg13_hv_nmos w=25u l=2u
XNTB2 YB NT VSS VSS sg13_hv_nmos w=25u l=2u

* replica tail
XNTR YR NT VSS VSS sg13_hv_nmos w=25u l=2u

* follower and clamp cascode gates
* GQ runs into VDDA at 3.0 V and -40 C, which is expected
XPGQ GQ PM VDDA VDDA sg13_hv_pmos w=12.5u l=1u
* moderate inversion puts the follower and clamp collectors about 0.5 V above RQ
* At 5 um the follower reached a VCE of 1.214 V at ss, 3.6 V and 85 C. At 10 um it stays at 1.153 V,
* and the clamps keep 0.144 V while conducting at ss, 3.0 V and -40 C.
XNQ GQ GQ RQ VSS sg13_hv_nmos w=10u l=2u

* pair and T13 cascode gates
* the diode has no body effect, so the substrate-bulk cascodes hold CA and CB 0.35 V below RQ
XPGP GP PM VDDA VDDA sg13_hv_pmos w=6.25u l=1u
XNGP GP GP RQ RQ sg13_hv_nmos w=4u l=4u
XWGP RQ VDDA VSS isolbox l=10u w=10u

.ends core_bias

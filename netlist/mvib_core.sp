* derelax multivibrator core

.subckt mvib_core VDDA VSS VREFH VREFL EA EB OUTP OUTN XA XB YA YB LTOP RQ YR GQ GP ENAB
+ CON CONB HOLD

* Every npn13G2 is a unit of Nx=4 in its own instance, so that area mismatch averages.
* selft=0 on all of them: they dissipate under 10 uW (below 0.05 K of self-heating),
* and the thermal node stalls the transient at zero current and in the cold.

* switching pair QA QB
XQA1 CA OUTP EA VSS npn13G2 Nx=4 selft=0
XQA2 CA OUTP EA VSS npn13G2 Nx=4 selft=0
XQB1 CB OUTN EB VSS npn13G2 Nx=4 selft=0
XQB2 CB OUTN EB VSS npn13G2 Nx=4 selft=0

* pair cascodes, substrate bulk
* wide and short for little capacitance on CA; L=0.5u stalled the transient at the fast corner
XMCA XA GP CA VSS sg13_hv_nmos w=10u l=1u
XMCB XB GP CB VSS sg13_hv_nmos w=10u l=1u

* followers FA FB
XFA1 CFA XA OUTN VSS npn13G2 Nx=4 selft=0
XFA2 CFA XA OUTN VSS npn13G2 Nx=4 selft=0
XFB1 CFB XB OUTP VSS npn13G2 Nx=4 selft=0
XFB2 CFB XB OUTP VSS npn13G2 Nx=4 selft=0

* follower cascodes in isolated wells, bulk on source
XMFA VDDA GQ CFA CFA sg13_hv_nmos w=40u l=2u ng=4
XWFA CFA VDDA VSS isolbox l=16u w=16u
XMFB VDDA GQ CFB CFB sg13_hv_nmos w=40u l=2u ng=4
XWFB CFB VDDA VSS isolbox l=16u w=16u

* V_HI cell A
* loop product A13 AFA AQB / (A10 A11 A12) = 5*2*2 / (2*2*2) = 2.50 against 4.0714 (-38.6%)
* EB regenerates V_T ln(2.50/4.0714) = -12.5 mV from VREFH at 27 C (-42 uV/C), worth +85 ppm/C of f.
* The offset is deliberate. With the V_LO offset it cancels the switching-delay residue,
* which takes f down by about 120 ppm/C when the products sit near 4.07 and 6.47.
* On the extracted core, product 3.00 (six units) left f falling as temperature rises, by
* 23.6, 15.3 and 28.2 ppm/C at tt, slow and fast; product 2.50 leaves it rising, by
* 9.8, 18.1 and 5.6 ppm/C (.ci/run of 2026-12-21, commit 5b81cea). One unit is the smallest step;
* 2.67 (eight units over 3*2*2, 15 a cell) would sit between, at the cost of a third unit on XA.
XT13A1 C13A VREFH YA VSS npn13G2 Nx=4 selft=0
XT13A2 C13A VREFH YA VSS npn13G2 Nx=4 selft=0
XT13A3 C13A VREFH YA VSS npn13G2 Nx=4 selft=0
XT13A4 C13A VREFH YA VSS npn13G2 Nx=4 selft=0
XT13A5 C13A VREFH YA VSS npn13G2 Nx=4 selft=0
* switched unit, on in range 2 only
* With C four times larger the delay's share falls to a quarter, so range 2 needs less offset:
* 6*2*2 / (2*2*2) = 3.00. Off, the unit's base sits on its own emitter. The switches carry
* base current only.
* On the extracted core with D1 switched as well, three switched units (4.00) left range 2 at
* -52 ppm/C and one leaves it near zero (design notes, "Second range").
XT13A6 C13A BA YA VSS npn13G2 Nx=4 selft=0
XSA1 VREFH CON BA VSS sg13_hv_nmos w=0.6u l=0.45u
XSA0 BA HOLD YA VSS sg13_hv_nmos w=0.6u l=0.45u
XT10A1 XA XA HA1 VSS npn13G2 Nx=4 selft=0
XT10A2 XA XA HA1 VSS npn13G2 Nx=4 selft=0
XT11A1 HA1 HA1 HA2 VSS npn13G2 Nx=4 selft=0
XT11A2 HA1 HA1 HA2 VSS npn13G2 Nx=4 selft=0
XT12A1 HA2 HA2 YA VSS npn13G2 Nx=4 selft=0
XT12A2 HA2 HA2 YA VSS npn13G2 Nx=4 selft=0
* strong inversion puts C13A near VREFH
XM13A VDDA GP C13A VSS sg13_hv_nmos w=4u l=4u

* V_HI cell B
* loop product A18 AFB AQA / (A15 A16 A17) = 2.50, as cell A
XT18B1 C18B VREFH YB VSS npn13G2 Nx=4 selft=0
XT18B2 C18B VREFH YB VSS npn13G2 Nx=4 selft=0
XT18B3 C18B VREFH YB VSS npn13G2 Nx=4 selft=0
XT18B4 C18B VREFH YB VSS npn13G2 Nx=4 selft=0
XT18B5 C18B VREFH YB VSS npn13G2 Nx=4 selft=0
XT18B6 C18B BB YB VSS npn13G2 Nx=4 selft=0
XSB1 VREFH CON BB VSS sg13_hv_nmos w=0.6u l=0.45u
XSB0 BB HOLD YB VSS sg13_hv_nmos w=0.6u l=0.45u
XT15B1 XB XB HB1 VSS npn13G2 Nx=4 selft=0
XT15B2 XB XB HB1 VSS npn13G2 Nx=4 selft=0
XT16B1 HB1 HB1 HB2 VSS npn13G2 Nx=4 selft=0
XT16B2 HB1 HB1 HB2 VSS npn13G2 Nx=4 selft=0
XT17B1 HB2 HB2 YB VSS npn13G2 Nx=4 selft=0
XT17B2 HB2 HB2 YB VSS npn13G2 Nx=4 selft=0
XM18B VDDA GP C18B VSS sg13_hv_nmos w=4u l=4u

* V_LO cell: stack on VREFL, clamps T21 T22
* loop product AD1 AD2 AD3 / (A22 AFB AQA) = 4*3*3 / (2*2*2) = 4.50 against 6.4681 (-30.4%)
* EA regenerates V_T ln(6.4681/4.50) = +9.4 mV from VREFL at 27 C (+31 uV/C), worth +63 ppm/C of f.
* The same holds for T21 with FA and QB.
XD1_1 L1 L1 VREFL VSS npn13G2 Nx=4 selft=0
XD1_2 L1 L1 VREFL VSS npn13G2 Nx=4 selft=0
XD1_3 L1 L1 VREFL VSS npn13G2 Nx=4 selft=0
XD1_4 L1 L1 VREFL VSS npn13G2 Nx=4 selft=0
* switched units, on in range 2 only: 6*3*3 / (2*2*2) = 6.75, the cell's 16 units
XD1_5 L1 BD VREFL VSS npn13G2 Nx=4 selft=0
XD1_6 L1 BD VREFL VSS npn13G2 Nx=4 selft=0
XSD1 L1 CON BD VSS sg13_hv_nmos w=0.6u l=0.45u
XSD0 BD HOLD VREFL VSS sg13_hv_nmos w=0.6u l=0.45u
XD2_1 L2 L2 L1 VSS npn13G2 Nx=4 selft=0
XD2_2 L2 L2 L1 VSS npn13G2 Nx=4 selft=0
XD2_3 L2 L2 L1 VSS npn13G2 Nx=4 selft=0
XD3_1 LTOP LTOP L2 VSS npn13G2 Nx=4 selft=0
XD3_2 LTOP LTOP L2 VSS npn13G2 Nx=4 selft=0
XD3_3 LTOP LTOP L2 VSS npn13G2 Nx=4 selft=0
XT21_1 C21 LTOP XA VSS npn13G2 Nx=4 selft=0
XT21_2 C21 LTOP XA VSS npn13G2 Nx=4 selft=0
XT22_1 C22 LTOP XB VSS npn13G2 Nx=4 selft=0
XT22_2 C22 LTOP XB VSS npn13G2 Nx=4 selft=0

* clamp cascodes in isolated wells, bulk on source
XM21 VDDA GQ C21 C21 sg13_hv_nmos w=40u l=2u ng=4
XW21 C21 VDDA VSS isolbox l=16u w=16u
XM22 VDDA GQ C22 C22 sg13_hv_nmos w=40u l=2u ng=4
XW22 C22 VDDA VSS isolbox l=16u w=16u

* isolated-well sources to ground in power-down
* Their tubs sit on VDDA and pull them up once GQ is grounded. Grounded, every follower and
* clamp keeps its collector at or below its emitter. Each clamp carries only the tub's leakage,
* so it is a narrow substrate device whose drain adds under 1 fF to its source.
XKFA CFA ENAB VSS VSS sg13_hv_nmos w=0.6u l=1u   ; narrow for a small drain, long for little leakage while running
XKFB CFB ENAB VSS VSS sg13_hv_nmos w=0.6u l=1u   ; as XKFA
XK21 C21 ENAB VSS VSS sg13_hv_nmos w=0.6u l=1u   ; as XKFA
XK22 C22 ENAB VSS VSS sg13_hv_nmos w=0.6u l=1u   ; as XKFA

* cascode replica
* RQ sits at VREFH + V_BE, the level of a follower emitter, and core_bias stacks the gate lines on it
XTR1 CR VREFH YR VSS npn13G2 Nx=4 selft=0
XDR1 R1 R1 YR VSS npn13G2 Nx=4 selft=0
XDR2 RQ RQ R1 VSS npn13G2 Nx=4 selft=0
XMCR VDDA GP CR VSS sg13_hv_nmos w=2u l=4u

* timing capacitor
* 2.51 pF for 0.99 MHz at typical with I0 = 5 uA
XC EA EB cap_cmim w=40.9u l=40.9u

* range-2 capacitor
* 3 C would be 70.8 um a side. The switched units, the gates' resistance and the plates' wiring
* leave 70.7 um for 250 kHz at typical. PB is on the top plate, so that C2's bottom plate loads
* EA as C's loads EB.
XC2 PB PA cap_cmim w=70.7u l=70.7u

* transmission gates
* The NMOS is weakest at the 1.6 V emitter peak, where the PMOS is strongest: about 240 and
* 180 Ohm at 3.0 and 3.6 V. In range 1 their drains add about 25 fF to each emitter.
XNA EA CON PA VSS sg13_hv_nmos w=10u l=0.45u ng=2
XPA EA CONB PA VDDA sg13_hv_pmos w=20u l=0.45u ng=2
XNB EB CON PB VSS sg13_hv_nmos w=10u l=0.45u ng=2
XPB EB CONB PB VDDA sg13_hv_pmos w=20u l=0.45u ng=2

* hold both plates at ground in range 1
XHA PA HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u
XHB PB HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u


.ends mvib_core

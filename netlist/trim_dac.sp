* derelax trim DAC

* current unit
* Every unit is two stacked devices because L stops at 10 um and the pair needs 8 um2 for matching.
* The parallel units of a bit are fingers of one pair. Use fingers rather than m, because the kit
* draws W and L mismatch once an instance, and m would give its copies one draw on a narrow W.
.subckt trim_dac_unit D G S B fingers=1
XA mid G S B sg13_hv_pmos w={0.55u*fingers} l=7.5u ng={fingers}   ; 8.25 um2 a finger, Vov 0.5 V, 8 LSB
XB D G mid B sg13_hv_pmos w={0.55u*fingers} l=7.5u ng={fingers}
.ends trim_dac_unit

* bit cascode and steering pair
.subckt trim_dac_steer VDDA VSS PC IM CASCODE D DB cascodes=1
XC steer PC CASCODE VDDA sg13_hv_pmos w=2u l=1u m={cascodes}
XOUT IM DB steer VDDA sg13_hv_pmos w=1u l=0.5u
XDUMP VSS D steer VDDA sg13_hv_pmos w=1u l=0.5u
.ends trim_dac_steer

.subckt trim_dac VDDA VSS PB PC IM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6

* source the fixed 176 LSB
XFIXED fixed_cascode PB VDDA VDDA trim_dac_unit fingers=22
XFIXEDC IM PC fixed_cascode VDDA sg13_hv_pmos w=2u l=1u m=22   ; current density of the reference cascode

* steer bit 6 (64 LSB)
XBIT6U bit6_cascode PB VDDA VDDA trim_dac_unit fingers=8
XBIT6 VDDA VSS PC IM bit6_cascode D6 DB6 trim_dac_steer cascodes=8

* steer bit 5 (32 LSB)
XBIT5U bit5_cascode PB VDDA VDDA trim_dac_unit fingers=4
XBIT5 VDDA VSS PC IM bit5_cascode D5 DB5 trim_dac_steer cascodes=4

* steer bit 4 (16 LSB)
XBIT4U bit4_cascode PB VDDA VDDA trim_dac_unit fingers=2
XBIT4 VDDA VSS PC IM bit4_cascode D4 DB4 trim_dac_steer cascodes=2

* steer bit 3 (8 LSB)
XBIT3U1 bit3_cascode PB VDDA VDDA trim_dac_unit
XBIT3 VDDA VSS PC IM bit3_cascode D3 DB3 trim_dac_steer

* steer bit 2 (4 LSB)
* Units in series divide the unit current, so the low bits keep the unit geometry.
XBIT2U1 bit2_mid1 PB VDDA VDDA trim_dac_unit
XBIT2U2 bit2_cascode PB bit2_mid1 VDDA trim_dac_unit
XBIT2 VDDA VSS PC IM bit2_cascode D2 DB2 trim_dac_steer

* steer bit 1 (2 LSB)
XBIT1U1 bit1_mid1 PB VDDA VDDA trim_dac_unit
XBIT1U2 bit1_mid2 PB bit1_mid1 VDDA trim_dac_unit
XBIT1U3 bit1_mid3 PB bit1_mid2 VDDA trim_dac_unit
XBIT1U4 bit1_cascode PB bit1_mid3 VDDA trim_dac_unit
XBIT1 VDDA VSS PC IM bit1_cascode D1 DB1 trim_dac_steer

* steer bit 0 (1 LSB)
XBIT0U1 bit0_mid1 PB VDDA VDDA trim_dac_unit
XBIT0U2 bit0_mid2 PB bit0_mid1 VDDA trim_dac_unit
XBIT0U3 bit0_mid3 PB bit0_mid2 VDDA trim_dac_unit
XBIT0U4 bit0_mid4 PB bit0_mid3 VDDA trim_dac_unit
XBIT0U5 bit0_mid5 PB bit0_mid4 VDDA trim_dac_unit
XBIT0U6 bit0_mid6 PB bit0_mid5 VDDA trim_dac_unit
XBIT0U7 bit0_mid7 PB bit0_mid6 VDDA trim_dac_unit
XBIT0U8 bit0_cascode PB bit0_mid7 VDDA trim_dac_unit
XBIT0 VDDA VSS PC IM bit0_cascode D0 DB0 trim_dac_steer

* load the output wire
XWIM IM VSS cparasitic c=20f

.ends trim_dac

* derelax trim DAC
* Written by scripts/trim_dac.py from its unit plan. Edit the script, not this file.

.subckt trim_dac VDDA VSS PB PC IM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6

* source the fixed 176 LSB
* Every unit is two stacked devices because L stops at 10 um and the pair needs 8 um2 for matching.
XFIXED01A fixed_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u   ; 8.25 um2 a unit, Vov 0.5 V, 8 LSB
XFIXED01B fixed_cascode PB fixed_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED02A fixed_mid02 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED02B fixed_cascode PB fixed_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED03A fixed_mid03 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED03B fixed_cascode PB fixed_mid03 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED04A fixed_mid04 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED04B fixed_cascode PB fixed_mid04 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED05A fixed_mid05 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED05B fixed_cascode PB fixed_mid05 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED06A fixed_mid06 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED06B fixed_cascode PB fixed_mid06 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED07A fixed_mid07 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED07B fixed_cascode PB fixed_mid07 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED08A fixed_mid08 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED08B fixed_cascode PB fixed_mid08 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED09A fixed_mid09 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED09B fixed_cascode PB fixed_mid09 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED10A fixed_mid10 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED10B fixed_cascode PB fixed_mid10 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED11A fixed_mid11 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED11B fixed_cascode PB fixed_mid11 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED12A fixed_mid12 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED12B fixed_cascode PB fixed_mid12 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED13A fixed_mid13 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED13B fixed_cascode PB fixed_mid13 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED14A fixed_mid14 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED14B fixed_cascode PB fixed_mid14 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED15A fixed_mid15 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED15B fixed_cascode PB fixed_mid15 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED16A fixed_mid16 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED16B fixed_cascode PB fixed_mid16 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED17A fixed_mid17 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED17B fixed_cascode PB fixed_mid17 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED18A fixed_mid18 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED18B fixed_cascode PB fixed_mid18 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED19A fixed_mid19 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED19B fixed_cascode PB fixed_mid19 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED20A fixed_mid20 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED20B fixed_cascode PB fixed_mid20 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED21A fixed_mid21 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED21B fixed_cascode PB fixed_mid21 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED22A fixed_mid22 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXED22B fixed_cascode PB fixed_mid22 VDDA sg13_hv_pmos w=0.55u l=7.5u
XFIXEDC IM PC fixed_cascode VDDA sg13_hv_pmos w=2u l=1u m=22   ; current density of the reference cascode

* steer bit 6 (64 LSB)
XBIT6U01A bit6_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U01B bit6_cascode PB bit6_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U02A bit6_mid02 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U02B bit6_cascode PB bit6_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U03A bit6_mid03 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U03B bit6_cascode PB bit6_mid03 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U04A bit6_mid04 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U04B bit6_cascode PB bit6_mid04 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U05A bit6_mid05 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U05B bit6_cascode PB bit6_mid05 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U06A bit6_mid06 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U06B bit6_cascode PB bit6_mid06 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U07A bit6_mid07 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U07B bit6_cascode PB bit6_mid07 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U08A bit6_mid08 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6U08B bit6_cascode PB bit6_mid08 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT6C bit6_steer PC bit6_cascode VDDA sg13_hv_pmos w=2u l=1u m=8
XBIT6OUT IM DB6 bit6_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT6DUMP VSS D6 bit6_steer VDDA sg13_hv_pmos w=1u l=0.5u

* steer bit 5 (32 LSB)
XBIT5U01A bit5_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U01B bit5_cascode PB bit5_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U02A bit5_mid02 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U02B bit5_cascode PB bit5_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U03A bit5_mid03 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U03B bit5_cascode PB bit5_mid03 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U04A bit5_mid04 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5U04B bit5_cascode PB bit5_mid04 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT5C bit5_steer PC bit5_cascode VDDA sg13_hv_pmos w=2u l=1u m=4
XBIT5OUT IM DB5 bit5_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT5DUMP VSS D5 bit5_steer VDDA sg13_hv_pmos w=1u l=0.5u

* steer bit 4 (16 LSB)
XBIT4U01A bit4_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT4U01B bit4_cascode PB bit4_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT4U02A bit4_mid02 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT4U02B bit4_cascode PB bit4_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT4C bit4_steer PC bit4_cascode VDDA sg13_hv_pmos w=2u l=1u m=2
XBIT4OUT IM DB4 bit4_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT4DUMP VSS D4 bit4_steer VDDA sg13_hv_pmos w=1u l=0.5u

* steer bit 3 (8 LSB)
XBIT3U01A bit3_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT3U01B bit3_cascode PB bit3_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT3C bit3_steer PC bit3_cascode VDDA sg13_hv_pmos w=2u l=1u
XBIT3OUT IM DB3 bit3_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT3DUMP VSS D3 bit3_steer VDDA sg13_hv_pmos w=1u l=0.5u

* steer bit 2 (4 LSB)
* Units in series divide the unit current, so the low bits keep the unit geometry.
XBIT2S01 bit2_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT2S02 bit2_mid02 PB bit2_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT2S03 bit2_mid03 PB bit2_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT2S04 bit2_cascode PB bit2_mid03 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT2C bit2_steer PC bit2_cascode VDDA sg13_hv_pmos w=2u l=1u
XBIT2OUT IM DB2 bit2_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT2DUMP VSS D2 bit2_steer VDDA sg13_hv_pmos w=1u l=0.5u

* steer bit 1 (2 LSB)
XBIT1S01 bit1_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S02 bit1_mid02 PB bit1_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S03 bit1_mid03 PB bit1_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S04 bit1_mid04 PB bit1_mid03 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S05 bit1_mid05 PB bit1_mid04 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S06 bit1_mid06 PB bit1_mid05 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S07 bit1_mid07 PB bit1_mid06 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1S08 bit1_cascode PB bit1_mid07 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT1C bit1_steer PC bit1_cascode VDDA sg13_hv_pmos w=2u l=1u
XBIT1OUT IM DB1 bit1_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT1DUMP VSS D1 bit1_steer VDDA sg13_hv_pmos w=1u l=0.5u

* steer bit 0 (1 LSB)
XBIT0S01 bit0_mid01 PB VDDA VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S02 bit0_mid02 PB bit0_mid01 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S03 bit0_mid03 PB bit0_mid02 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S04 bit0_mid04 PB bit0_mid03 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S05 bit0_mid05 PB bit0_mid04 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S06 bit0_mid06 PB bit0_mid05 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S07 bit0_mid07 PB bit0_mid06 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S08 bit0_mid08 PB bit0_mid07 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S09 bit0_mid09 PB bit0_mid08 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S10 bit0_mid10 PB bit0_mid09 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S11 bit0_mid11 PB bit0_mid10 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S12 bit0_mid12 PB bit0_mid11 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S13 bit0_mid13 PB bit0_mid12 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S14 bit0_mid14 PB bit0_mid13 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S15 bit0_mid15 PB bit0_mid14 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0S16 bit0_cascode PB bit0_mid15 VDDA sg13_hv_pmos w=0.55u l=7.5u
XBIT0C bit0_steer PC bit0_cascode VDDA sg13_hv_pmos w=2u l=1u
XBIT0OUT IM DB0 bit0_steer VDDA sg13_hv_pmos w=1u l=0.5u
XBIT0DUMP VSS D0 bit0_steer VDDA sg13_hv_pmos w=1u l=0.5u

* load the output wire
XWIM IM VSS cparasitic c=20f

.ends trim_dac

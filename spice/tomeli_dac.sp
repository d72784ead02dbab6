* Trim DAC, six bits (tomeli_dac)

* unit sink: 60 um2 for the 31->32 carry (doc/attempts/dac_dnl-3.md)
.subckt tomeli_dac_unit D G S
xs0 D  G n1 S sg13_lv_nmos w=0.75u l=10u      $ W/L 1/107, 10 nA/sq: weak inversion
xs1 n1 G n2 S sg13_lv_nmos w=0.75u l=10u
xs2 n2 G n3 S sg13_lv_nmos w=0.75u l=10u
xs3 n3 G n4 S sg13_lv_nmos w=0.75u l=10u
xs4 n4 G n5 S sg13_lv_nmos w=0.75u l=10u
xs5 n5 G n6 S sg13_lv_nmos w=0.75u l=10u
xs6 n6 G n7 S sg13_lv_nmos w=0.75u l=10u
xs7 n7 G S  S sg13_lv_nmos w=0.75u l=10u
.ends tomeli_dac_unit

* level shift: 1 LSB, deep weak inversion
.subckt tomeli_dac_shift D S B
xs0 D D n1 B sg13_lv_nmos w=0.15u l=4u        $ twenty in series: W/L 1/533
xs1 n1 D n2 B sg13_lv_nmos w=0.15u l=4u
xs2 n2 D n3 B sg13_lv_nmos w=0.15u l=4u
xs3 n3 D n4 B sg13_lv_nmos w=0.15u l=4u
xs4 n4 D n5 B sg13_lv_nmos w=0.15u l=4u
xs5 n5 D n6 B sg13_lv_nmos w=0.15u l=4u
xs6 n6 D n7 B sg13_lv_nmos w=0.15u l=4u
xs7 n7 D n8 B sg13_lv_nmos w=0.15u l=4u
xs8 n8 D n9 B sg13_lv_nmos w=0.15u l=4u
xs9 n9 D n10 B sg13_lv_nmos w=0.15u l=4u
xs10 n10 D n11 B sg13_lv_nmos w=0.15u l=4u
xs11 n11 D n12 B sg13_lv_nmos w=0.15u l=4u
xs12 n12 D n13 B sg13_lv_nmos w=0.15u l=4u
xs13 n13 D n14 B sg13_lv_nmos w=0.15u l=4u
xs14 n14 D n15 B sg13_lv_nmos w=0.15u l=4u
xs15 n15 D n16 B sg13_lv_nmos w=0.15u l=4u
xs16 n16 D n17 B sg13_lv_nmos w=0.15u l=4u
xs17 n17 D n18 B sg13_lv_nmos w=0.15u l=4u
xs18 n18 D n19 B sg13_lv_nmos w=0.15u l=4u
xs19 n19 D S B sg13_lv_nmos w=0.15u l=4u
.ends tomeli_dac_shift

.subckt tomeli_dac VDD VSS OUT D0 D1 D2 D3 D4 D5 IREF
* ---- reference: IREF -> MA -> PMOS diode VBP (2 units) -> PB (1 unit) ----
xma1 vbp IREF ma1 VSS sg13_lv_nmos w=0.55u l=8u  $ MA: 8 LSB with XRG's IGM x R under IREF
xma2 ma1 IREF ma2 VSS sg13_lv_nmos w=0.55u l=8u
xma3 ma2 IREF ma3 VSS sg13_lv_nmos w=0.55u l=8u
xma4 ma3 IREF ma4 VSS sg13_lv_nmos w=0.55u l=8u
xma5 ma4 IREF ma5 VSS sg13_lv_nmos w=0.55u l=8u
xma6 ma5 IREF VSS VSS sg13_lv_nmos w=0.55u l=8u
xpa1 vbp vbp VDD VDD sg13_lv_pmos w=1u l=10u      $ PA: two units of PB, same L
xpa2 vbp vbp VDD VDD sg13_lv_pmos w=1u l=10u
* ---- sink reference: PB (4 LSB) into NB at the sinks' drain level -> VBN ----
xpb zb vbp VDD VDD sg13_lv_pmos w=1u l=10u         $ PB: half of PA, 4 LSB; a stack drifted at fast
xcpb nbt vcp zb VDD sg13_lv_pmos w=0.15u l=2u m=4 $ cascode: LSB independent of VDD
xnb0 nbx vbn VSS tomeli_dac_unit                  $ NB: three units at the sinks' VDS
xnb1 nbx vbn VSS tomeli_dac_unit
xnb2 nbx vbn VSS tomeli_dac_unit
xnb3 vbn vbn VSS tomeli_dac_unit                  $ and one diode unit for the shift's current
xcnb nbt vcn nbx VSS sg13_lv_nmos w=0.15u l=4u m=3
xls nbt vbn VSS tomeli_dac_shift                  $ NBT - VBN: NB's cascode keeps 3 UT at ff 70 C
* ---- fixed source: 32 LSB into OUT, taken from VBN itself ----
xnc0 xnc vbn VSS tomeli_dac_unit                  $ NC: 4 units on VBN, so code 32 stays at zero
xnc1 xnc vbn VSS tomeli_dac_unit
xnc2 xnc vbn VSS tomeli_dac_unit
xnc3 xnc vbn VSS tomeli_dac_unit
xcnc vp2 vcn xnc VSS sg13_lv_nmos w=0.15u l=4u m=4
xp2 vp2 vp2 VDD VDD sg13_lv_pmos w=2u l=10u       $ P2: 4 LSB, weak inversion
xps1 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u        $ source: 8 x 4 LSB; one fixed offset, trimmed
xps2 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps3 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps4 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps5 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps6 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps7 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps8 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xcp OUT vcp z VDD sg13_lv_pmos w=0.15u l=2u m=32  $ cascode: 32 units at the replica's density
* ---- NMOS cascode bias VCN: replica cascode on VM, about 5 UT (self-cascode) ----
xpc1 vcn vbp pc1 VDD sg13_lv_pmos w=0.5u l=10u    $ PC, PD: about 1.2 LSB each, bias only
xpc2 pc1 vbp VDD VDD sg13_lv_pmos w=0.5u l=10u
xpd1 gn  vbp pd1 VDD sg13_lv_pmos w=0.5u l=10u
xpd2 pd1 vbp VDD VDD sg13_lv_pmos w=0.5u l=10u
xcn vcn vcn vm VSS sg13_lv_nmos w=0.15u l=4u      $ replica of one sink cascode
xvt gn gn vm VSS sg13_lv_nmos w=7.5u l=10u        $ top, S2 = 3/4
xvb vm gn VSS tomeli_dac_unit                     $ bottom, one unit: VM = UT ln 162
* ---- PMOS cascode bias VCP: replica cascode on ZR, VDD - about 5 UT ----
xne1 vcp IREF ne1 VSS sg13_lv_nmos w=0.15u l=10u  $ about 2 nA from IREF: no loop, no zero state
xne2 ne1 IREF ne2 VSS sg13_lv_nmos w=0.15u l=10u
xne3 ne2 IREF ne3 VSS sg13_lv_nmos w=0.15u l=10u
xne4 ne3 IREF ne4 VSS sg13_lv_nmos w=0.15u l=10u
xne5 ne4 IREF ne5 VSS sg13_lv_nmos w=0.15u l=10u
xne6 ne5 IREF VSS VSS sg13_lv_nmos w=0.15u l=10u
xnf1 gp  IREF nf1 VSS sg13_lv_nmos w=0.15u l=10u
xnf2 nf1 IREF nf2 VSS sg13_lv_nmos w=0.15u l=10u
xnf3 nf2 IREF nf3 VSS sg13_lv_nmos w=0.15u l=10u
xnf4 nf3 IREF nf4 VSS sg13_lv_nmos w=0.15u l=10u
xnf5 nf4 IREF nf5 VSS sg13_lv_nmos w=0.15u l=10u
xnf6 nf5 IREF VSS VSS sg13_lv_nmos w=0.15u l=10u
xcpr vcp vcp zr VDD sg13_lv_pmos w=0.15u l=2u     $ replica of one source cascode unit
xpt gp gp zr VDD sg13_lv_pmos w=2u l=10u          $ top, S2 = 1/5
xpz1 zr  gp pz1 VDD sg13_lv_pmos w=0.15u l=10u    $ bottom, S1 = 1/333
xpz2 pz1 gp pz2 VDD sg13_lv_pmos w=0.15u l=10u
xpz3 pz2 gp pz3 VDD sg13_lv_pmos w=0.15u l=10u
xpz4 pz3 gp pz4 VDD sg13_lv_pmos w=0.15u l=10u
xpz5 pz4 gp VDD VDD sg13_lv_pmos w=0.15u l=10u
* ---- binary-weighted sinks: separate units, T-switch (off: midpoint to VDD), cascode ----
* bit 0: 1 units
xu0_00 x0 vbn VSS tomeli_dac_unit
xs0a m0 D0 x0 VSS sg13_lv_nmos w=0.15u l=0.13u
xs0b y0 D0 m0 VSS sg13_lv_nmos w=0.15u l=0.13u
xs0p m0 D0 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc0 OUT vcn y0 VSS sg13_lv_nmos w=0.15u l=4u m=1
* bit 1: 2 units
xu1_00 x1 vbn VSS tomeli_dac_unit
xu1_01 x1 vbn VSS tomeli_dac_unit
xs1a m1 D1 x1 VSS sg13_lv_nmos w=0.15u l=0.13u
xs1b y1 D1 m1 VSS sg13_lv_nmos w=0.15u l=0.13u
xs1p m1 D1 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc1 OUT vcn y1 VSS sg13_lv_nmos w=0.15u l=4u m=2
* bit 2: 4 units
xu2_00 x2 vbn VSS tomeli_dac_unit
xu2_01 x2 vbn VSS tomeli_dac_unit
xu2_02 x2 vbn VSS tomeli_dac_unit
xu2_03 x2 vbn VSS tomeli_dac_unit
xs2a m2 D2 x2 VSS sg13_lv_nmos w=0.15u l=0.13u
xs2b y2 D2 m2 VSS sg13_lv_nmos w=0.15u l=0.13u
xs2p m2 D2 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc2 OUT vcn y2 VSS sg13_lv_nmos w=0.15u l=4u m=4
* bit 3: 8 units
xu3_00 x3 vbn VSS tomeli_dac_unit
xu3_01 x3 vbn VSS tomeli_dac_unit
xu3_02 x3 vbn VSS tomeli_dac_unit
xu3_03 x3 vbn VSS tomeli_dac_unit
xu3_04 x3 vbn VSS tomeli_dac_unit
xu3_05 x3 vbn VSS tomeli_dac_unit
xu3_06 x3 vbn VSS tomeli_dac_unit
xu3_07 x3 vbn VSS tomeli_dac_unit
xs3a m3 D3 x3 VSS sg13_lv_nmos w=0.15u l=0.13u
xs3b y3 D3 m3 VSS sg13_lv_nmos w=0.15u l=0.13u
xs3p m3 D3 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc3 OUT vcn y3 VSS sg13_lv_nmos w=0.15u l=4u m=8
* bit 4: 16 units
xu4_00 x4 vbn VSS tomeli_dac_unit
xu4_01 x4 vbn VSS tomeli_dac_unit
xu4_02 x4 vbn VSS tomeli_dac_unit
xu4_03 x4 vbn VSS tomeli_dac_unit
xu4_04 x4 vbn VSS tomeli_dac_unit
xu4_05 x4 vbn VSS tomeli_dac_unit
xu4_06 x4 vbn VSS tomeli_dac_unit
xu4_07 x4 vbn VSS tomeli_dac_unit
xu4_08 x4 vbn VSS tomeli_dac_unit
xu4_09 x4 vbn VSS tomeli_dac_unit
xu4_10 x4 vbn VSS tomeli_dac_unit
xu4_11 x4 vbn VSS tomeli_dac_unit
xu4_12 x4 vbn VSS tomeli_dac_unit
xu4_13 x4 vbn VSS tomeli_dac_unit
xu4_14 x4 vbn VSS tomeli_dac_unit
xu4_15 x4 vbn VSS tomeli_dac_unit
xs4a m4 D4 x4 VSS sg13_lv_nmos w=0.15u l=0.13u
xs4b y4 D4 m4 VSS sg13_lv_nmos w=0.15u l=0.13u
xs4p m4 D4 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc4 OUT vcn y4 VSS sg13_lv_nmos w=0.15u l=4u m=16
* bit 5: 32 units
xu5_00 x5 vbn VSS tomeli_dac_unit
xu5_01 x5 vbn VSS tomeli_dac_unit
xu5_02 x5 vbn VSS tomeli_dac_unit
xu5_03 x5 vbn VSS tomeli_dac_unit
xu5_04 x5 vbn VSS tomeli_dac_unit
xu5_05 x5 vbn VSS tomeli_dac_unit
xu5_06 x5 vbn VSS tomeli_dac_unit
xu5_07 x5 vbn VSS tomeli_dac_unit
xu5_08 x5 vbn VSS tomeli_dac_unit
xu5_09 x5 vbn VSS tomeli_dac_unit
xu5_10 x5 vbn VSS tomeli_dac_unit
xu5_11 x5 vbn VSS tomeli_dac_unit
xu5_12 x5 vbn VSS tomeli_dac_unit
xu5_13 x5 vbn VSS tomeli_dac_unit
xu5_14 x5 vbn VSS tomeli_dac_unit
xu5_15 x5 vbn VSS tomeli_dac_unit
xu5_16 x5 vbn VSS tomeli_dac_unit
xu5_17 x5 vbn VSS tomeli_dac_unit
xu5_18 x5 vbn VSS tomeli_dac_unit
xu5_19 x5 vbn VSS tomeli_dac_unit
xu5_20 x5 vbn VSS tomeli_dac_unit
xu5_21 x5 vbn VSS tomeli_dac_unit
xu5_22 x5 vbn VSS tomeli_dac_unit
xu5_23 x5 vbn VSS tomeli_dac_unit
xu5_24 x5 vbn VSS tomeli_dac_unit
xu5_25 x5 vbn VSS tomeli_dac_unit
xu5_26 x5 vbn VSS tomeli_dac_unit
xu5_27 x5 vbn VSS tomeli_dac_unit
xu5_28 x5 vbn VSS tomeli_dac_unit
xu5_29 x5 vbn VSS tomeli_dac_unit
xu5_30 x5 vbn VSS tomeli_dac_unit
xu5_31 x5 vbn VSS tomeli_dac_unit
xs5a m5 D5 x5 VSS sg13_lv_nmos w=0.15u l=0.13u
xs5b y5 D5 m5 VSS sg13_lv_nmos w=0.15u l=0.13u
xs5p m5 D5 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc5 OUT vcn y5 VSS sg13_lv_nmos w=0.15u l=4u m=32
.ends tomeli_dac

* Trim DAC, six bits (tomeli_dac)

* unit sink: eight series W=0.75u L=10u on one gate, W/L = 1/107, 60 um2: the carry's sigma was
* 0.163 LSB with 45 um2 at 0 C, one sample in 30 past 0.5 LSB (doc/attempts/dac_dnl-3.md); 10 nA
* per square at 1.1 nA, weak inversion; series gates in weak inversion act as one long device
.subckt tomeli_dac_unit D G S
xs0 D  G n1 S sg13_lv_nmos w=0.75u l=10u
xs1 n1 G n2 S sg13_lv_nmos w=0.75u l=10u
xs2 n2 G n3 S sg13_lv_nmos w=0.75u l=10u
xs3 n3 G n4 S sg13_lv_nmos w=0.75u l=10u
xs4 n4 G n5 S sg13_lv_nmos w=0.75u l=10u
xs5 n5 G n6 S sg13_lv_nmos w=0.75u l=10u
xs6 n6 G n7 S sg13_lv_nmos w=0.75u l=10u
xs7 n7 G S  S sg13_lv_nmos w=0.75u l=10u
.ends tomeli_dac_unit

* level shift: twenty series W=0.15u L=4u on D, W/L = 1/533: 1 LSB in deep weak inversion
.subckt tomeli_dac_shift D S B
xs0 D D n1 B sg13_lv_nmos w=0.15u l=4u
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
*
* ---- reference: IREF -> 8 LSB -> PMOS diode VBP ----
* MA: six series copies of the reference diode's L=8u, widened 10 % (W=1.1u): 50 nA x 1.1 / 6
* = 9.2 nA = 8 LSB of 1.15 nA, so that the LSB, low by the units' gate current and more so at
* ss, reaches 0.258 mV x Gm at every corner; only gates on IREF
xma1 vbp IREF ma1 VSS sg13_lv_nmos w=1.1u l=8u
xma2 ma1 IREF ma2 VSS sg13_lv_nmos w=1.1u l=8u
xma3 ma2 IREF ma3 VSS sg13_lv_nmos w=1.1u l=8u
xma4 ma3 IREF ma4 VSS sg13_lv_nmos w=1.1u l=8u
xma5 ma4 IREF ma5 VSS sg13_lv_nmos w=1.1u l=8u
xma6 ma5 IREF VSS VSS sg13_lv_nmos w=1.1u l=8u
* PA: PMOS diode at 8 LSB, W=1u L=10u (83 nA per square: weak inversion, PMOS gm/ID = 10 needs
* 1.5 uA per square); it sets the LSB scale only, so its 10 um^2 need not match anything
xpa vbp vbp VDD VDD sg13_lv_pmos w=1u l=10u
*
* ---- sink reference: PB (4 LSB) into NB at the sinks' drain level -> VBN ----
* PB: two series copies of PA = W/L halved = 4 LSB; cascoded so its VSD (and the LSB) does not
* move with VDD
xpb1 zb vbp pb1 VDD sg13_lv_pmos w=1u l=10u
xpb2 pb1 vbp VDD VDD sg13_lv_pmos w=1u l=10u
xcpb nbt vcp zb VDD sg13_lv_pmos w=0.15u l=2u m=4
* NB: three unit sinks under a cascode on VCN, as the bits sit, so at the sinks' VDS (a diode's
* VDS = VGS is under 3 UT at ff, 70 C, and its copies then rose 2 %/10 C), and one unit diode
* on VBN that takes the level shift's current
xnb0 nbx vbn VSS tomeli_dac_unit
xnb1 nbx vbn VSS tomeli_dac_unit
xnb2 nbx vbn VSS tomeli_dac_unit
xnb3 vbn vbn VSS tomeli_dac_unit
xcnb nbt vcn nbx VSS sg13_lv_nmos w=0.15u l=4u m=3
* level shift: VBN = NBT - VGS(XLS), 0.13 V at ff, 70 C: NB's cascode keeps about 3 UT
xls nbt vbn VSS tomeli_dac_shift
*
* ---- fixed source: 32 LSB into OUT, taken from VBN itself ----
* NC: four unit sinks on VBN at the sinks' own drain level (cascode m=4 on VCN), so the source
* is 8 x NC = 32 units as VBN sets them: the gate current of the units on VBN (tenths of a nA,
* from their long channels) and any MA or PB error move source and sinks alike, and code 32
* stays at zero. Costs 4.4 nA and 180 um2.
xnc0 xnc vbn VSS tomeli_dac_unit
xnc1 xnc vbn VSS tomeli_dac_unit
xnc2 xnc vbn VSS tomeli_dac_unit
xnc3 xnc vbn VSS tomeli_dac_unit
xcnc vp2 vcn xnc VSS sg13_lv_nmos w=0.15u l=4u m=4
* P2: PMOS diode at 4 LSB, W=2u L=10u (21 nA per square, weak inversion)
xp2 vp2 vp2 VDD VDD sg13_lv_pmos w=2u l=10u
* source: eight copies of P2 (4 LSB each), W=2u L=10u = 20 um^2: about 1.5 % each
* (2.2 mV um / sqrt(20 um^2) times gm/ID). The source never switches, so its mismatch is one
* fixed offset that the start-up search cancels: eight devices of 4 units rather than 32
* separate units, to save area
xps1 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps2 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps3 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps4 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps5 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps6 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps7 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
xps8 z vp2 VDD VDD sg13_lv_pmos w=2u l=10u
* PMOS cascode: 32 copies of the W=0.15u L=2u unit (1.04 nA each, the density of its replica)
xcp OUT vcp z VDD sg13_lv_pmos w=0.15u l=2u m=32
*
* ---- NMOS cascode bias VCN: replica cascode on a PTAT level VM of about 5 UT ----
* VM must keep the sinks saturated (> 4 UT) at every corner yet leave the cascodes 0.15 V at
* OUT = 0.3 V; a VT-tracking level cannot do both (unit VGS spans 0.15 to 0.26 V over corners),
* so VM comes from a self-cascode: bottom = one unit (S1 = 1/107), top W=7.5u L=10u (S2 = 3/4), both
* in L=10u segments (same VT); the replica's current I2 also flows in the bottom device, so in weak
* inversion VM = UT ln(1 + (S2/S1)(1 + I2/I1)) = UT ln(162), about 5 UT
* PC, PD: W/L = 0.5u/40u, 1/8 of PA's: about 1.2 LSB each (narrow-width); bias only
xpc1 vcn vbp pc1 VDD sg13_lv_pmos w=0.5u l=10u
xpc2 pc1 vbp pc2 VDD sg13_lv_pmos w=0.5u l=10u
xpc3 pc2 vbp pc3 VDD sg13_lv_pmos w=0.5u l=10u
xpc4 pc3 vbp VDD VDD sg13_lv_pmos w=0.5u l=10u
xpd1 gn  vbp pd1 VDD sg13_lv_pmos w=0.5u l=10u
xpd2 pd1 vbp pd2 VDD sg13_lv_pmos w=0.5u l=10u
xpd3 pd2 vbp pd3 VDD sg13_lv_pmos w=0.5u l=10u
xpd4 pd3 vbp VDD VDD sg13_lv_pmos w=0.5u l=10u
* replica: one unit cascode (W=0.15u L=4u) as a diode at about 1 LSB, so the real cascodes'
* sources (the sinks' drains) sit at VM
xcn vcn vcn vm VSS sg13_lv_nmos w=0.15u l=4u
* self-cascode top (I1) and bottom (I1 + I2)
xvt gn gn vm VSS sg13_lv_nmos w=7.5u l=10u
xvb vm gn VSS tomeli_dac_unit
*
* ---- PMOS cascode bias VCP: replica cascode on ZR = VDD - about 5 UT (same scheme) ----
* currents: IREF-gated NMOS stacks W=0.15u L=6x10u (about 2 nA each); fed from IREF, not from
* VBN, so that no loop through PB's cascode exists (no zero-current state)
xne1 vcp IREF ne1 VSS sg13_lv_nmos w=0.15u l=10u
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
* replica: one source cascode unit (W=0.15u L=2u) as a diode
xcpr vcp vcp zr VDD sg13_lv_pmos w=0.15u l=2u
* self-cascode: top W=2u L=10u (S2 = 1/5), bottom five series W=0.15u L=10u (S1 = 1/333)
xpt gp gp zr VDD sg13_lv_pmos w=2u l=10u
xpz1 zr  gp pz1 VDD sg13_lv_pmos w=0.15u l=10u
xpz2 pz1 gp pz2 VDD sg13_lv_pmos w=0.15u l=10u
xpz3 pz2 gp pz3 VDD sg13_lv_pmos w=0.15u l=10u
xpz4 pz3 gp pz4 VDD sg13_lv_pmos w=0.15u l=10u
xpz5 pz4 gp VDD VDD sg13_lv_pmos w=0.15u l=10u
*
* ---- binary-weighted sinks ----
* T-switch below each cascode: off, its midpoint is pulled to VDD, so the upper device sees
* VGS = -0.5 V (a plain switch at VGS = 0 leaks about 1 pA); the sink gates stay on VBN
* bit 0: 1 unit sink (separate instances), T-switch, cascode m=1
xu0_00 x0 vbn VSS tomeli_dac_unit
xs0a m0 D0 x0 VSS sg13_lv_nmos w=0.15u l=0.13u
xs0b y0 D0 m0 VSS sg13_lv_nmos w=0.15u l=0.13u
xs0p m0 D0 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc0 OUT vcn y0 VSS sg13_lv_nmos w=0.15u l=4u m=1
* bit 1: 2 unit sinks (separate instances), T-switch, cascode m=2
xu1_00 x1 vbn VSS tomeli_dac_unit
xu1_01 x1 vbn VSS tomeli_dac_unit
xs1a m1 D1 x1 VSS sg13_lv_nmos w=0.15u l=0.13u
xs1b y1 D1 m1 VSS sg13_lv_nmos w=0.15u l=0.13u
xs1p m1 D1 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc1 OUT vcn y1 VSS sg13_lv_nmos w=0.15u l=4u m=2
* bit 2: 4 unit sinks (separate instances), T-switch, cascode m=4
xu2_00 x2 vbn VSS tomeli_dac_unit
xu2_01 x2 vbn VSS tomeli_dac_unit
xu2_02 x2 vbn VSS tomeli_dac_unit
xu2_03 x2 vbn VSS tomeli_dac_unit
xs2a m2 D2 x2 VSS sg13_lv_nmos w=0.15u l=0.13u
xs2b y2 D2 m2 VSS sg13_lv_nmos w=0.15u l=0.13u
xs2p m2 D2 VDD VDD sg13_lv_pmos w=0.15u l=1u
xc2 OUT vcn y2 VSS sg13_lv_nmos w=0.15u l=4u m=4
* bit 3: 8 unit sinks (separate instances), T-switch, cascode m=8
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
* bit 4: 16 unit sinks (separate instances), T-switch, cascode m=16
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
* bit 5: 32 unit sinks (separate instances), T-switch, cascode m=32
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

* tomeli_gm: symmetric transconductor, Krummenacher-linearised NMOS pair in strong inversion
*
* Ports: VDD VSS INP INM OUT IGM
*   INP, INM  gates of the input followers (from tomeli_inswitch GP, GN), 0..50 mV below VDD
*   OUT       output current into the integrator node VINT (0.30 to 0.75 V), cascoded
*   IGM       bias in: 50 nA sourced by tomeli_bias into the reference diode XMR here;
*             its gate node is also the DAC reference (R5: the LSB follows the tail current)
* Sign: the current into OUT rises when V(INP) > V(INM).
*
* Topology: NMOS source followers shift both inputs down by about 0.25 V, so the pair's
* drains keep one PMOS VSG of room under VDD (headroom at ss, 1.08 V, 0 C). The pair XMP/XMN
* carries the tail 225 nA; the triode pair XKP/XKN (gate on its own side's input, channel
* from its own side's source to the common tail node) degenerates it (Krummenacher scheme).
* PMOS diode loads; the P side is mirrored K = 5 times straight to OUT (sourcing), the N side K
* times into an NMOS low-voltage cascode mirror that sinks from OUT. All output mirrors are
* cascoded (PMOS cascode gate VCP, NMOS cascode gate VCN, both from stacked replica diodes
* fed from IGM).
*
* gm/ID sizing table: tt, 1.2 V, 27 C, balanced inputs at VDD, OUT at 0.5 V; operating point of
* the schematic in benches/block/gm.sp (ngspice op, kit PSP models). Pair and triode rows read the
* 4-device stack as one device (composite gm/ID from a DC sweep of the stack at 112 nA).
*   device            W/L (um)           I (nA)  I/square  gm/ID (1/V)  VDS (V)  region
*   reference XMR     1/8                50      0.40 uA   23           0.21     weak
*   tail unit XMT     1/8 (x4)           56      0.45 uA   23           0.46     weak (DIBL: +12% on XMR)
*   follower XFP      4/10               34      0.08 uA   30           0.24     weak
*   pair XMP          1/40 (4x 1/10)     112     4.5 uA    11           0.23     strong (R1: 8 to 12)
*   triode XKP        0.85/40 (4x)       112     -         6.3          0.09     triode, strong
*   PMOS load XLP     2/10               112     0.56 uA   14           0.44     moderate
*   PMOS mirror XOP   2/10 (x5)          111     0.56 uA   14           0.29     moderate
*   PMOS cascode XCP  4/1                555     0.14 uA   22           0.41     weak
*   NMOS mirror XNM   2/10               556     2.8 uA    13           0.23     moderate
*   NMOS cascode XCN  4/2                556     0.28 uA   25           0.27     weak
* Design equation: Gm = K * I_tail/2 * gm_eff, with gm_eff of one degenerated side about
*   gm/ID * I / (1 + gm/gds(triode)): K = 5 and I_tail = 225 nA give K*I_tail = 1.1 uA and
*   Gm = 3.92 uS; the triode width (0.85u) was set from the gm bench to put Gm near 4 uS.
*   With W/L(triode) about W/L(pair)/1.2 the large-signal Gm at 50 mV is -0.7% off the
*   small-signal Gm at tt (row: +-10%, budget 2%).
* Results at tt (schematic, block bench benches/block/gm.sp by benches/block/run.sh gm: OUT at
* 0.5 V, INM swept 0 to 55 mV under INP = 1.2 V, then OUT swept at balance):
*   Gm 3.92 uS, Gm(50 mV)/Gm(0) - 1 = -0.68%, output current at zero input -1.2 nA (0.31 mV
*   systematic), supply 1.46 uA plus the 50 nA IGM, output resistance 0.17 Gohm (OUT 0.4 to
*   0.5 V) and 0.22 Gohm (0.65 to 0.75 V) against a 1 Gohm target, missed: the kit's NMOS has an
*   early voltage of only about 2.6 V at L=10u, so a single cascode gives about 40x (see
*   doc/notes/gm-output-resistance.md). In the core with the DAC at code 32 (gm bench of the
*   sign-off run): 3.91 / 3.98 / 3.56 uS and -0.68 / -1.08 / +0.19% at tt / slow / fast.
* Supply (tt): tail 225 nA + followers 2x34 nA + outputs 2x5x111 nA + cascode bias 2x25 nA
*   = 1.46 uA (budget 1.7 uA).
* Estimated wire loads: 5 fF on OUT, D1, D2 and Q3 (about 25 um of metal at 0.2 fF/um in a
*   100 um wide core); the drawn core's extraction will replace them.
.subckt tomeli_gm VDD VSS INP INM OUT IGM
* ---- reference and tail ----
XMR   IGM IGM VSS VSS sg13_lv_nmos w=1u l=8u       $ reference diode, 50 nA, long L for matching to the tail
XMT1  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u      $ tail: 4 separate copies of XMR = 200 nA
XMT2  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u
XMT3  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u
XMT4  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u
* ---- input followers (shift about 0.25 V down) ----
XFP   VDD INP GP VSS sg13_lv_nmos w=4u l=10u       $ weak inversion follower: small shift, WL=40 for offset
XFN   VDD INM GN VSS sg13_lv_nmos w=4u l=10u
XFPS  GP IGM VSS VSS sg13_lv_nmos w=0.5u l=8u      $ 25 nA sink (half of XMR's W)
XFNS  GN IGM VSS VSS sg13_lv_nmos w=0.5u l=8u
* ---- input pair, 2u/40u as four 2u/10u in series ----
XMP1  D1 GP P1 VSS sg13_lv_nmos w=1u l=10u         $ pair 1u/40u: 4.5 uA per square, gm/ID 11 (R1: strong inversion)
XMP2  P1 GP P2 VSS sg13_lv_nmos w=1u l=10u
XMP3  P2 GP P3 VSS sg13_lv_nmos w=1u l=10u
XMP4  P3 GP S1 VSS sg13_lv_nmos w=1u l=10u
XMN1  D2 GN N1 VSS sg13_lv_nmos w=1u l=10u
XMN2  N1 GN N2 VSS sg13_lv_nmos w=1u l=10u
XMN3  N2 GN N3 VSS sg13_lv_nmos w=1u l=10u
XMN4  N3 GN S2 VSS sg13_lv_nmos w=1u l=10u
* ---- Krummenacher triode pair: own-side gate, from own source to the tail node ----
XKP1  S1 GP K1 VSS sg13_lv_nmos w=0.85u l=10u      $ triode 0.85u/40u: sets Gm and the linearity
XKP2  K1 GP K2 VSS sg13_lv_nmos w=0.85u l=10u
XKP3  K2 GP K3 VSS sg13_lv_nmos w=0.85u l=10u
XKP4  K3 GP TAIL VSS sg13_lv_nmos w=0.85u l=10u
XKN1  S2 GN L1 VSS sg13_lv_nmos w=0.85u l=10u
XKN2  L1 GN L2 VSS sg13_lv_nmos w=0.85u l=10u
XKN3  L2 GN L3 VSS sg13_lv_nmos w=0.85u l=10u
XKN4  L3 GN TAIL VSS sg13_lv_nmos w=0.85u l=10u
* ---- PMOS diode loads ----
XLP   D1 D1 VDD VDD sg13_lv_pmos w=2u l=10u        $ 100 nA: 500 nA per square, L=10u for matching
XLN   D2 D2 VDD VDD sg13_lv_pmos w=2u l=10u
* ---- P side: K = 5 separate copies sourcing into OUT through a cascode ----
XOP1  Q1 D1 VDD VDD sg13_lv_pmos w=2u l=10u        $ K copies as separate instances (interleaved later)
XOP2  Q1 D1 VDD VDD sg13_lv_pmos w=2u l=10u
XOP3  Q1 D1 VDD VDD sg13_lv_pmos w=2u l=10u
XOP4  Q1 D1 VDD VDD sg13_lv_pmos w=2u l=10u
XOP5  Q1 D1 VDD VDD sg13_lv_pmos w=2u l=10u
XCP1  OUT VCP Q1 VDD sg13_lv_pmos w=4u l=1u        $ cascode: rout x (gm*ro), 555 nA
* ---- N side: K = 5 copies into the NMOS mirror ----
XON1  Q2 D2 VDD VDD sg13_lv_pmos w=2u l=10u
XON2  Q2 D2 VDD VDD sg13_lv_pmos w=2u l=10u
XON3  Q2 D2 VDD VDD sg13_lv_pmos w=2u l=10u
XON4  Q2 D2 VDD VDD sg13_lv_pmos w=2u l=10u
XON5  Q2 D2 VDD VDD sg13_lv_pmos w=2u l=10u
XCP2  Q3 VCP Q2 VDD sg13_lv_pmos w=4u l=1u         $ same cascode so both PMOS mirrors see equal VDS
* ---- NMOS low-voltage cascode mirror, sinks from OUT ----
XCN1  Q3 VCN Q4 VSS sg13_lv_nmos w=4u l=2u         $ input cascode, gate VCN; L=2u: gain ~40 (the kit's VA is low)
XNM1  Q4 Q3 VSS VSS sg13_lv_nmos w=2u l=10u        $ input; 2 uA per square: VGS ~0.30 V leaves the LV cascode saturated
XNM2  Q5 Q3 VSS VSS sg13_lv_nmos w=2u l=10u        $ output, 1:1
XCN2  OUT VCN Q5 VSS sg13_lv_nmos w=4u l=2u        $ output cascode, as XCN1
* ---- cascode bias: stacked replica diodes at 25 nA ----
XBS1  VCP IGM VSS VSS sg13_lv_nmos w=0.5u l=8u      $ 25 nA sink for the PMOS stack
XBP1  BQ BQ VDD VDD sg13_lv_pmos w=2u l=10u       $ mirror replica at 1/4 density: VSG ~50 mV under the load
XBP2  VCP VCP BQ VDD sg13_lv_pmos w=2u l=1u        $ cascode replica at 1/8 density: VSD(mirror) ~0.33 V, room to OUT = 0.75 V
XBS2  VCN BQ VDD VDD sg13_lv_pmos w=2u l=10u       $ 25 nA source (copy of XBP1) for the NMOS stack
XBN2  VCN VCN BR VSS sg13_lv_nmos w=0.5u l=8u      $ cascode replica at 2x density: Q5 ~0.24 V, OUT down to ~0.33 V
XBN1  BR BR VSS VSS sg13_lv_nmos w=0.5u l=10u      $ replica of the NMOS mirror: VCN = VGS(mirror)+VGS(casc)

* ---- estimated wire loads ----
CWO   OUT VSS 5f
CWD1  D1 VSS 5f
CWD2  D2 VSS 5f
CWQ3  Q3 VSS 5f
.ends tomeli_gm

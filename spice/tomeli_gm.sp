* tomeli_gm: Krummenacher transconductor
.subckt tomeli_gm VDD VSS INP INM OUT IGM
* ---- reference and tail ----
XMR   IGM IGM VSS VSS sg13_lv_nmos w=1u l=8u       $ reference diode, 50 nA; also the DAC reference
XMT1  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u      $ tail: 4 copies of XMR, 225 nA (DIBL)
XMT2  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u
XMT3  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u
XMT4  TAIL IGM VSS VSS sg13_lv_nmos w=1u l=8u
* ---- input followers, 4u/40u as four 4u/10u ----
XFP1  VDD INP FP1 VSS sg13_lv_nmos w=4u l=10u      $ weak inversion, W/L 0.1: shift about 0.3 V
XFP2  FP1 INP FP2 VSS sg13_lv_nmos w=4u l=10u      $ 160 um2: its VT lands 1:1 at the input
XFP3  FP2 INP FP3 VSS sg13_lv_nmos w=4u l=10u
XFP4  FP3 INP GP VSS sg13_lv_nmos w=4u l=10u
XFN1  VDD INM FN1 VSS sg13_lv_nmos w=4u l=10u
XFN2  FN1 INM FN2 VSS sg13_lv_nmos w=4u l=10u
XFN3  FN2 INM FN3 VSS sg13_lv_nmos w=4u l=10u
XFN4  FN3 INM GN VSS sg13_lv_nmos w=4u l=10u
* ---- follower sinks, 2u/32u as four 2u/8u ----
XFPS1 GP IGM FS1 VSS sg13_lv_nmos w=2u l=8u        $ half of XMR's W/L, about 28 nA
XFPS2 FS1 IGM FS2 VSS sg13_lv_nmos w=2u l=8u       $ 64 um2: weak inversion, VT error passes to GP
XFPS3 FS2 IGM FS3 VSS sg13_lv_nmos w=2u l=8u
XFPS4 FS3 IGM VSS VSS sg13_lv_nmos w=2u l=8u
XFNS1 GN IGM FT1 VSS sg13_lv_nmos w=2u l=8u
XFNS2 FT1 IGM FT2 VSS sg13_lv_nmos w=2u l=8u
XFNS3 FT2 IGM FT3 VSS sg13_lv_nmos w=2u l=8u
XFNS4 FT3 IGM VSS VSS sg13_lv_nmos w=2u l=8u
* ---- input pair, 1u/40u as four 1u/10u ----
XMP1  D1 GP P1 VSS sg13_lv_nmos w=1u l=10u         $ 4.5 uA per square, gm/ID 11 (R1)
XMP2  P1 GP P2 VSS sg13_lv_nmos w=1u l=10u
XMP3  P2 GP P3 VSS sg13_lv_nmos w=1u l=10u
XMP4  P3 GP S1 VSS sg13_lv_nmos w=1u l=10u
XMN1  D2 GN N1 VSS sg13_lv_nmos w=1u l=10u
XMN2  N1 GN N2 VSS sg13_lv_nmos w=1u l=10u
XMN3  N2 GN N3 VSS sg13_lv_nmos w=1u l=10u
XMN4  N3 GN S2 VSS sg13_lv_nmos w=1u l=10u
* ---- triode pair: own-side gate, own source to tail ----
XKP1  S1 GP K1 VSS sg13_lv_nmos w=0.85u l=10u      $ W sets Gm and the linearity
XKP2  K1 GP K2 VSS sg13_lv_nmos w=0.85u l=10u
XKP3  K2 GP K3 VSS sg13_lv_nmos w=0.85u l=10u
XKP4  K3 GP TAIL VSS sg13_lv_nmos w=0.85u l=10u
XKN1  S2 GN L1 VSS sg13_lv_nmos w=0.85u l=10u
XKN2  L1 GN L2 VSS sg13_lv_nmos w=0.85u l=10u
XKN3  L2 GN L3 VSS sg13_lv_nmos w=0.85u l=10u
XKN4  L3 GN TAIL VSS sg13_lv_nmos w=0.85u l=10u
* ---- PMOS diode loads: two chains of four 3u/7.5u ----
XLP1a LPA1 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u     $ units of the K copies: exact ratio
XLP2a LPA2 D1 LPA1 VDD sg13_lv_pmos w=3u l=7.5u    $ 180 um2: VT error gains K*gm/Gm
XLP3a LPA3 D1 LPA2 VDD sg13_lv_pmos w=3u l=7.5u
XLP4a D1 D1 LPA3 VDD sg13_lv_pmos w=3u l=7.5u
XLP1b LPB1 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u
XLP2b LPB2 D1 LPB1 VDD sg13_lv_pmos w=3u l=7.5u
XLP3b LPB3 D1 LPB2 VDD sg13_lv_pmos w=3u l=7.5u
XLP4b D1 D1 LPB3 VDD sg13_lv_pmos w=3u l=7.5u
XLN1a LNA1 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XLN2a LNA2 D2 LNA1 VDD sg13_lv_pmos w=3u l=7.5u
XLN3a LNA3 D2 LNA2 VDD sg13_lv_pmos w=3u l=7.5u
XLN4a D2 D2 LNA3 VDD sg13_lv_pmos w=3u l=7.5u
XLN1b LNB1 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XLN2b LNB2 D2 LNB1 VDD sg13_lv_pmos w=3u l=7.5u
XLN3b LNB3 D2 LNB2 VDD sg13_lv_pmos w=3u l=7.5u
XLN4b D2 D2 LNB3 VDD sg13_lv_pmos w=3u l=7.5u
* ---- P side: K = 5 copies to OUT, two units each ----
XOP1a OP1 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u       $ 3u/15u: 45 um2, separate draws
XOP1b Q1 D1 OP1 VDD sg13_lv_pmos w=3u l=7.5u
XOP2a OP2 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u
XOP2b Q1 D1 OP2 VDD sg13_lv_pmos w=3u l=7.5u
XOP3a OP3 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u
XOP3b Q1 D1 OP3 VDD sg13_lv_pmos w=3u l=7.5u
XOP4a OP4 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u
XOP4b Q1 D1 OP4 VDD sg13_lv_pmos w=3u l=7.5u
XOP5a OP5 D1 VDD VDD sg13_lv_pmos w=3u l=7.5u
XOP5b Q1 D1 OP5 VDD sg13_lv_pmos w=3u l=7.5u
XCP1  OUT VCP Q1 VDD sg13_lv_pmos w=4u l=1u        $ cascode, 555 nA
* ---- N side: K = 5 copies to the NMOS mirror ----
XON1a ON1 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XON1b Q2 D2 ON1 VDD sg13_lv_pmos w=3u l=7.5u
XON2a ON2 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XON2b Q2 D2 ON2 VDD sg13_lv_pmos w=3u l=7.5u
XON3a ON3 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XON3b Q2 D2 ON3 VDD sg13_lv_pmos w=3u l=7.5u
XON4a ON4 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XON4b Q2 D2 ON4 VDD sg13_lv_pmos w=3u l=7.5u
XON5a ON5 D2 VDD VDD sg13_lv_pmos w=3u l=7.5u
XON5b Q2 D2 ON5 VDD sg13_lv_pmos w=3u l=7.5u
XCP2  Q3 VCP Q2 VDD sg13_lv_pmos w=4u l=1u         $ as XCP1: equal VDS on both sides
* ---- NMOS cascode mirror, sinks from OUT ----
XCN1a Q3 VCN Q4 VSS sg13_lv_nmos w=8.5u l=4u       $ in triode: its width centres the drift at fast
XCN1b Q3 VCN Q4 VSS sg13_lv_nmos w=8.5u l=4u       $ two halves about XCN2, as drawn: not one 17u
XNM1a Q4 Q3 NA1 VSS sg13_lv_nmos w=8u l=10u        $ 8u/40u: 320 um2 for offset
XNM1b NA1 Q3 NA2 VSS sg13_lv_nmos w=8u l=10u       $ 2.8 uA per square, VGS about 0.3 V
XNM1c NA2 Q3 NA3 VSS sg13_lv_nmos w=8u l=10u
XNM1d NA3 Q3 VSS VSS sg13_lv_nmos w=8u l=10u
XNM2a Q5 Q3 NB1 VSS sg13_lv_nmos w=8u l=10u        $ output, 1:1
XNM2b NB1 Q3 NB2 VSS sg13_lv_nmos w=8u l=10u
XNM2c NB2 Q3 NB3 VSS sg13_lv_nmos w=8u l=10u
XNM2d NB3 Q3 VSS VSS sg13_lv_nmos w=8u l=10u
XCN2  OUT VCN Q5 VSS sg13_lv_nmos w=12u l=4u       $ weak inversion: low VGS leaves the mirror 0.22 V at fast
* ---- cascode bias: replica stacks at 25 nA ----
XBS1  VCP IGM VSS VSS sg13_lv_nmos w=0.5u l=8u     $ 25 nA sink
XBP1  BQ VCP VDD VDD sg13_lv_pmos w=0.15u l=10u    $ strong inversion, 0.15u/20u: VSG - VSG(XCP1)
XBP2  VCP VCP BQ VDD sg13_lv_pmos w=0.15u l=10u    $ = mirror VSD, about vdss + 40 mV at every corner
XBS3  BS VCP VDD VDD sg13_lv_pmos w=0.15u l=10u    $ 25 nA source, copy of XBP1-XBP2
XBS2  VCN VCP BS VDD sg13_lv_pmos w=0.15u l=10u
XBN2  VCN VCN BR VSS sg13_lv_nmos w=0.5u l=8u      $ cascode replica, 2x density
XBN1  BR BR VSS VSS sg13_lv_nmos w=0.5u l=10u      $ mirror replica: VCN = two VGS
.ends tomeli_gm

* tomeli_comp: hysteresis comparator with reset timer
.subckt tomeli_comp VDD VSS VIN VREF ICMP HOLD RST PULSE kw=1
* ---- bias: 50 nA into the diode; long devices for mirror accuracy and output resistance
XMB  ICMP ICMP VSS VSS sg13_lv_nmos w=1u l=8u          $ diode for the 50 nA ICMP input
XMT  tail ICMP VSS VSS sg13_lv_nmos w=1u l=8u m=4      $ tail 200 nA: sets gm1 = 2.8 uS per side, the speed
XMS  p    ICMP VSS VSS sg13_lv_nmos w=0.3u l=2.4u      $ stage-2 sink about 50 nA, narrow to keep p small
XTS  nx   ICMP VSS VSS sg13_lv_nmos w=1u l=8u          $ timer current 50 nA, matched to the diode
XCI  ICMP VSS cap_cmim w=6u l=6u                       $ 54 fF: keeps switching kicks off the gate line
XCR  VREF VSS cap_cmim w=12u l=12u                     $ 216 fF: kick < 1 mV behind 1 Mohm, tau 0.2 us
* ---- stage 1: NMOS pair in weak inversion (50 to 100 nA per side at W/L = 1)
XM2  a  VREF tail VSS sg13_lv_nmos w=1u l=1u           $ VREF side on the diode: fixed current while VIN low
XM1  o  VIN  tail VSS sg13_lv_nmos w=1u l=1u           $ VIN side; 1 um2 for sigma(VT) 3.9 mV
XM1H h  VIN  tail VSS sg13_lv_nmos w=1.5u l=1u         $ hysteresis: VIN side 2.5x, n*UT*ln2.5 = 30 mV
XSH  o  f    h    VSS sg13_lv_nmos w=0.15u l=0.13u     $ switch for XM1H, minimum size to load o little
XSHP o  pb   h    VDD sg13_lv_pmos w=0.15u l=0.13u     $ its PMOS half: o near 0.6 V at slow leaves the NMOS under VT
XM3  a  a VDD VDD sg13_lv_pmos w=0.5u l=0.15u          $ diode load; short for low gain, so o lags little
XM4  o  a VDD VDD sg13_lv_pmos w=0.5u l=0.15u          $ mirror output, same as XM3
* ---- stage 2: PMOS common source on o
XM5  p  o VDD VDD sg13_lv_pmos w=0.5u l=0.15u          $ same as XM3: 100 nA at balance > 50 nA sink, trips there
* ---- buffer: pb inverter skewed low (strong N, weak P) so p trips it early on its way up
XBN  pb p VSS VSS sg13_lv_nmos w=0.15u l=0.13u         $ pulls pb down when p rises
XBP  pb p VDD VDD sg13_lv_pmos w=0.15u l=0.5u          $ weak: low threshold, little crowbar on p's slow fall
XFN  f  pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ f = fired, drives the latch and XSH
XFP  f  pb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* ---- latch qb = NOT(f OR (q AND x)), q = NOT qb (set dominant); cleared while HOLD is high
XLN0 qb f  lnh VSS sg13_lv_nmos w=0.5u l=0.13u         $ set
XLN1 qb q  ln1 VSS sg13_lv_nmos w=0.5u l=0.13u         $ hold while q and x are high
XLN2 ln1 x lnh VSS sg13_lv_nmos w=0.15u l=1u           $ weak: x falls slowly, limits crowbar current
XLNH lnh hb VSS VSS sg13_lv_nmos w=1u l=0.13u          $ HOLD cuts set and hold; wide, adds under 1 ns to the set
XLPH qb hb VDD VDD sg13_lv_pmos w=0.3u l=0.13u         $ HOLD clears: no metastable latch and timer at power-up
XLP2 qb f  lp1 VDD sg13_lv_pmos w=0.5u l=0.13u
XLP1 lp1 q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XLP0 lp1 x VDD VDD sg13_lv_pmos w=0.15u l=1u           $ weak, as XLN2
XIN0 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP0 q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* ---- reset-width timer: x precharged while q low, discharged by XTS (50 nA) while q high
XTP  x q VDD VDD sg13_lv_pmos w=0.3u l=0.13u           $ precharge, a few ns
XTN  x q nx VSS sg13_lv_nmos w=0.3u l=0.13u            $ connects x to the 50 nA sink
XCX  x VSS cap_cmim w=1.3u l=1.3u                      $ 2.5 fF + about 2.5 fF of gates and wire: about 90 ns (5 level tau)
* ---- outputs
XHN  hb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ hb = NOT HOLD
XHP  hb HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRN1 RST qb rn VSS sg13_lv_nmos w=1u l=0.13u           $ RST = NAND(qb, hb) = q OR HOLD
XRN2 rn  hb VSS VSS sg13_lv_nmos w=1u l=0.13u          $ 1 um devices: about 1 ns edges into 40 fF
XRP1 RST qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XRP2 RST hb VDD VDD sg13_lv_pmos w=1u l=0.13u
XPN1 PULSE qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u      $ PULSE = NOR(qb, HOLD) = q AND NOT HOLD
XPN2 PULSE HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPP1 pp   HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u       $ series PMOS 1 um: drives inv_1 + 50 fF in about 2 ns
XPP2 PULSE qb  pp  VDD sg13_lv_pmos w=1u l=0.13u
* ---- estimated wire loads: 0.2 fF/um times a guessed route length, scaled by kw (0 when extracted)
CWA  a    VSS {kw*1f}      $ 5 um
CWO  o    VSS {kw*1f}      $ 5 um
CWT  tail VSS {kw*1f}      $ 5 um
CWH  h    VSS {kw*0.4f}    $ 2 um
CWP  p    VSS {kw*1f}      $ 5 um
CWB  pb   VSS {kw*0.6f}    $ 3 um
CWF  f    VSS {kw*1.6f}    $ 8 um, to the latch and XSH
CWQB qb   VSS {kw*1.6f}    $ 8 um, to the output gates
CWQ  q    VSS {kw*1.6f}    $ 8 um, to the latch and timer
CWX  x    VSS {kw*0.6f}    $ 3 um
CWN  nx   VSS {kw*0.4f}    $ 2 um
CWL1 ln1  VSS {kw*0.2f}    $ 1 um
CWL2 lp1  VSS {kw*0.2f}    $ 1 um
CWL3 lnh  VSS {kw*0.2f}    $ 1 um
CWHB hb   VSS {kw*1f}      $ 5 um
CWR  rn   VSS {kw*0.2f}    $ 1 um
CWPP pp   VSS {kw*0.2f}    $ 1 um
CWI  ICMP VSS {kw*4f}      $ 20 um gate line to the five mirror devices
.ends tomeli_comp

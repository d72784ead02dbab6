* tomeli_comp: hysteresis comparator of the Tomeli charge meter (IHP SG13G2, sg13_lv devices)
*
* Job: fire when the integrator node VIN ramps up through VTH+ (about VREF), close the integrator's
* reset switch through RST for a minimum width timed from ICMP, and emit one PULSE per firing.
* Release below VTH- = VTH+ - 22 mV (hysteresis from a switched pair device), far above VRST + 40 mV.
*
* Ports, in order:
*   VDD VSS  supply 1.08 to 1.32 V
*   VIN      integrator node VINT (2 pF); ramps from VRST (0.35 V) up, 0.1 V/us at 1 mA load
*   VREF     DC level VRST + 0.30 V (0.65 V) from a high-impedance branch; gate input only (no DC),
*            decoupled here by 216 fF so the comparator's kick stays under 1 mV behind 1 Mohm
*   ICMP     bias input: 50 nA sourced into this block by the bias tree (PMOS mirror output);
*            taken into the diode XMB and mirrored (tail x4, stage-2 sink x1, timer x1)
*   HOLD     logic input from the calibration logic; while high RST is held high and PULSE low
*   RST      = (fired, stretched to the minimum width) OR HOLD; drives the reset switch gate
*            (W=4u L=0.13u) and the level-boost gate, about 40 fF in all
*   PULSE    = fired AND NOT HOLD (taken before the OR with HOLD): never toggles while HOLD is high,
*            also not during power-up with HOLD high; load: kit inverter sg13g2_inv_1 plus 50 fF
* Parameter kw (default 1) scales the estimated wire loads below; set kw=0 for an extracted netlist.
*
* Signal path:
*   stage 1  NMOS pair, VREF on the diode side (a) and VIN on the mirror-output side (o); the VREF
*            device then carries a fixed current while VIN is low, so the tail node and VREF are
*            not kicked. o falls through the balance point when VIN passes VREF.
*   stage 2  PMOS common source XM5 on o against a 50 nA sink: p rises when o falls; it draws
*            current only while o is low (from the trip until the release), not while idle.
*   hysteresis  f (fired) switches a second VIN-side device XM1H into the mirror output: the VIN
*            side doubles in strength, so in weak inversion VTH- = VTH+ - n*UT*ln2 (about 23 mV).
*   latch    qb = NOT(f OR (q AND x)), q = NOT qb: set by f, held while the timer node x is high.
*   timer    x is precharged while q is low and discharged by 50 nA (XTS) while q is high: the RST
*            width is C(x)*dV/50 nA, about 75 ns at tt, independent of the ramp.
*   outputs  RST = NAND(qb, NOT HOLD); PULSE = NOR(qb, HOLD).
*
* Bias and current (tt, 1.2 V, 27 C): idle draw 250 nA = 50 nA ICMP + 200 nA tail; stage 2 only
* while fired; average at 1 mA load (a pulse each 3 us) 0.356 uA including ICMP; budget 0.45 uA.
*
* Budgets met (architecture section 3 and 5 targets), tt, schematic:
*   delay VIN at static VTH+ to RST at VDD/2 on the 0.1 V/us ramp  46.2 ns  (target <= 60 ns)
*   RST width in the reset loop                                    74.9 ns  (target 50 to 100 ns)
*   dead time (delay + width)                                     121.1 ns  (target <= 120 ns: 1 ns over)
*   static VTH+ = 0.6479 V (VREF - 2.1 mV systematic), VTH- = 0.6255 V: hysteresis 22.4 mV
*   (target 15 to 60 mV), VTH- - VRST = 275 mV (R6 asks >= 40 mV + 4 sigma)
*   average supply current 0.357 uA incl. the 50 nA ICMP (target <= 0.45 uA)
*   VREF kick behind 1 Mohm 0.45 mV p-p; HOLD toggling with VIN low: 0 PULSE edges, RST follows HOLD;
*   power-up with VIN low and HOLD low: RST and PULSE settle low
* These tt figures come from the schematic with the estimated wire loads, bench benches/block/comp.sp
* (run with the sign-off's step control: chgtol=1e-16 trtol=1 rshunt=1e12, doc/notes/sim-timestep.md),
* command: benches/block/run.sh comp (ngspice, tt, 27 C, 1.2 V).
* Outside tt (a shortened copy of the bench before the timer cap grew to 1.3u, no vth_lo, ICMP 45 /
* 55 nA): ss, 1.08 V, 0 C: delay 57 ns, width 89 ns; ff, 1.32 V, 70 C: delay 32 ns, width 70 ns,
* 0.50 uA. In the whole circuit (signoff run, comp and conv benches) the delay is 31 / 42 / 26 ns
* and the reset width 75 / 73 / 80 to 83 ns at tt / slow / fast.
* Power-up with HOLD low: PULSE and RST follow VDD up to 0.9 V before ICMP flows, then settle low;
* with HOLD high (the logic's reset state) PULSE stays low (doc/notes/comp-powerup-pulse.md).
* Estimated input offset (Pelgrom, not simulated): pair 1u x 1u 5.5 mV and loads 0.5u x 0.15u
* 11 mV (referred 1:1, both in weak inversion at equal current): sigma(VTH+) about 13 mV.
*
* Wire loads: estimated as 0.2 fF/um times a guessed route length in a compact cell (2 to 8 um a
* node, 20 um for the ICMP gate line); they are the CW* capacitors at the end and count in the
* figures above (they add about 15 ns to the delay: the high-impedance nodes o and p carry a few fF).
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
XM1H h  VIN  tail VSS sg13_lv_nmos w=1u l=1u           $ hysteresis copy of XM1: ratio 2 = n*UT*ln2 = 23 mV
XSH  o  f    h    VSS sg13_lv_nmos w=0.15u l=0.13u     $ switch for XM1H, minimum size to load o little
XM3  a  a VDD VDD sg13_lv_pmos w=0.5u l=0.15u          $ diode load; short for low gain, so o lags little
XM4  o  a VDD VDD sg13_lv_pmos w=0.5u l=0.15u          $ mirror output, same as XM3
* ---- stage 2: PMOS common source on o
XM5  p  o VDD VDD sg13_lv_pmos w=0.5u l=0.15u          $ same as XM3: 100 nA at balance > 50 nA sink, trips there
* ---- buffer: pb inverter skewed low (strong N, weak P) so p trips it early on its way up
XBN  pb p VSS VSS sg13_lv_nmos w=0.15u l=0.13u         $ pulls pb down when p rises
XBP  pb p VDD VDD sg13_lv_pmos w=0.15u l=0.5u          $ weak: low threshold, little crowbar on p's slow fall
XFN  f  pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ f = fired, drives the latch and XSH
XFP  f  pb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* ---- latch qb = NOT(f OR (q AND x)), q = NOT qb (set dominant)
XLN0 qb f  VSS VSS sg13_lv_nmos w=0.5u l=0.13u         $ set
XLN1 qb q  ln1 VSS sg13_lv_nmos w=0.5u l=0.13u         $ hold while q and x are high
XLN2 ln1 x VSS VSS sg13_lv_nmos w=0.15u l=1u           $ weak: x falls slowly, limits crowbar current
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
* ---- estimated wire loads: 0.2 fF/um times a guessed route length, scaled by kw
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
CWHB hb   VSS {kw*1f}      $ 5 um
CWR  rn   VSS {kw*0.2f}    $ 1 um
CWPP pp   VSS {kw*0.2f}    $ 1 um
CWI  ICMP VSS {kw*4f}      $ 20 um gate line to the five mirror devices
.ends tomeli_comp

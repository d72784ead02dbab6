* tomeli_integ: 2 pF integrator, NMOS/PMOS reset switch, reset level VRST boosted while RST is
* high, and the comparator threshold VREF = VRST + dV from its own branch
*
* Job: hold the integrating capacitor (2 pF cap_cmim, VINT to VSS); while RST is high, return VINT
* to the level VRST (about 0.37 V) through the reset switch, with the level's bias boosted so that
* its time constant with the 2 pF stays under 20 ns (R2) and it sinks the 0.6 pC dump plus the Gm
* current (R6); give VREF = VRST + dV (dV about 0.30 V = 100 nA x 2.96 Mohm rppd) from a branch of
* its own that tracks VRST's DC value but not its disturbance during reset (R11).
*
* Ports: VDD VSS VINT RST ILVL VREF
*   VINT  integrator node (in: Gm and DAC output currents; out: to the comparator's VIN gate)
*   RST   reset, VDD logic level, from tomeli_comp (50 to 100 ns pulses, held high during HOLD)
*   ILVL  bias in: tomeli_bias sinks 50 nA out of this port (the PMOS diode XP0 here)
*   VREF  out: comparator threshold level, high impedance (comparator gate only)
* Bias: ILVL 50 nA is the only reference. Static branches: XP0 50 nA, VREF branch 100 nA, VRST
*   idle holder 50 nA: 0.20 uA with RST low. While RST is high the boost adds about 3.75 uA.
* Budget (architecture sec. 5, levels 0.25 uA incl. boost at 1 mA): static 0.20 uA + boost
*   0.10 uA average at a 3 us period = 0.31 uA (0.06 uA over, the boost's share meets 0.1 uA).
*
* How the level works: VRST is the source of PMOS "level" units (gate and drain at VSS, body at
* VDD), so its output conductance is gm+gmb = ID/UT (weak inversion) and its value is set only by
* the current per unit. Idle: one unit on 50 nA. Boost: 74 units switched in at their drains
* (XSL) with their source current from XPB, switched by XSB; the current per unit, and so the
* level, stays about the same. The VREF branch runs a 2-unit replica of the level under the
* resistor, so dV = 100 nA x R and VREF follows the level over process and temperature.
* The boost source XPB hangs on its own gate node GB, fed from ILVL through a triode PMOS (about
* 2.5 Mohm) with a 2x100 um2 MOS decap: when XPB switches, its drain step and channel charge kick
* its gate by about 4 mV (at tt); without the RC the kick landed on ILVL, so on the VREF mirror
* (see doc/notes/integ-boost-kick.md). The kick raises the boost current by about 7%; XPB's
* size (7 x 2u/0.5u) and the level count (74) were set on the bench with the kick included.
*
* Results, tt 1.2 V 27 C, from the schematic: block bench benches/block/integ.sp run by
* benches/block/run.sh integ (plain ngspice, one thread, the kit's mos_tt, res_typ and cap_typ
* models, its standard cells and the block files; step control chgtol=1e-16 trtol=1 rshunt=1e12):
*   vrst_v 0.3718, vref_v 0.6691, dv_v 0.2973
*   vopen_mv (VINT when RST falls through VDD/2, minus static VRST): +1.06 at 200 nA (1 mA ramp,
*     200 nA also flowing during reset), -0.18 at 20 nA (100 uA ramp); target within 1 mV: just
*     missed at 200 nA (with the default step control the same bench read +0.93 / -0.33)
*   boost_ua 3.95 (supply 70 ns into RST: 3.75 uA boost + 0.2 uA static); ipeak_ua 109 (inverter
*     and boost nodes charging at RST's edges, a few ns); time constant with the 2 pF about 17 ns
*     (bench's settling tail); VRST +105 mV at the dump's peak, +2.2 mV 70 ns in (200 nA flowing)
*   istatic_ua 0.201 (RST low, incl. the 50 nA ILVL), iavg_ua 0.306 at 1 mA (3 us period)
* Corner table (same bench before the step-control options, MOS corner, temperature, VDD; res and
* cap as stated; the whole circuit's corner figures are in docs/review.md):
*   corner                      vrst_v   vref_v   dv_v    vopen 200n / 20n (mV)
*   tt 27 C 1.2 V (res typ)     0.372    0.669    0.297   +0.93 / -0.33
*   ss  0 C 1.08 V (res typ)    0.425    0.719    0.293   +2.69 / +1.46
*   ff 70 C 1.32 V (res typ)    0.300    0.602    0.301   +1.30 / -0.04
*   slow: ss 0 C 1.08 V, res wcs, cap wcs     0.425  0.748  0.322 (+8.4%)
*   fast: ff 70 C 1.32 V, res bcs, cap bcs    0.300  0.572  0.272 (-8.5%)
*   dV follows the rppd (sheet +-10% at the corners, +170 ppm/K): over 0 to 70 C at tt it moves
*   +0.02 %/K; the MOS corners move it by 1.3% or less. So charge per pulse moves with -TC(Gm)
*   (R11: dV has nearly no temperature coefficient; Gm's own is to be read from the gm bench).
* Open concerns: VINT band 0.30 to 0.75 V: at slow VREF is 0.748 (plus the comparator's overshoot
*   above it) and at fast VRST is 0.300; the level is one PMOS VSG and carries its VT spread
*   (+-60 mV). vopen moves to +2.7 mV at ss (boost ratio and kick are set at tt). After each reset
*   the idle VRST dips by up to 110 mV (the level units' drains recharge from VRST) and takes
*   about 3 us to recover: harmless while the switch is open, and the boost sets the level again.
* Area (estimate): 2 pF cap 1,330 um2, VREF decap 324 um2, rppd 2.96 Mohm (5,760 um of 0.5 um
*   strip, about 3,900 um2 with spacing), MOS about 400 um2.
* Estimated wire loads: none inside (the block is compact); the afe adds 30 fF on VINT, 20 fF on
*   RST and VREF (0.2 fF/um times a guessed route length).
.subckt tomeli_integ VDD VSS VINT RST ILVL VREF
* ---- bias input ----
XP0   ILVL ILVL VDD VDD sg13_lv_pmos w=1u l=4u        $ 50 nA diode, L=4u for mirror matching; 0.83 V at tt
* ---- VREF branch: 100 nA through rppd on a 2-unit replica of the level ----
XPR1  VREF ILVL VDD VDD sg13_lv_pmos w=1u l=4u m=2    $ 2 units of XP0 = 100 nA (R sets dV = I R)
XRR   VREF LR VSS rppd w=0.5u l=60u b=95              $ 2.96 Mohm: rppd (+-10%, 170 ppm/K) for dV spread <= 15%
XLR   VSS VSS LR VDD sg13_lv_pmos w=8u l=0.25u m=2    $ replica of the level: 2 units at 50 nA each
XCR   VREF VSS cap_cmim w=18u l=18u                   $ 0.49 pF: with R, 1.5 us filter against comparator kicks
* ---- VRST idle holder ----
XPS   VRST ILVL VDD VDD sg13_lv_pmos w=1u l=4u        $ 50 nA, same unit as XP0
XLS   VSS VSS VRST VDD sg13_lv_pmos w=8u l=0.25u      $ level unit: VSG 0.37 V at 50 nA (weak inversion), gm+gmb=ID/UT
* ---- boost gate, isolated from ILVL ----
XRI   ILVL VSS GB VDD sg13_lv_pmos w=0.15u l=10u      $ triode, about 2.5 Mohm: keeps XPB's kick off ILVL (VREF)
XCG   VDD GB VDD VDD sg13_lv_pmos w=10u l=10u m=2     $ 200 um2 MOS decap: XPB's kick on GB about 4 mV
* ---- boost, on while RST is high ----
XPB   DB GB VDD VDD sg13_lv_pmos w=2u l=0.5u m=7      $ 3.75 uA: short L keeps channel charge (kick) small; m set on the bench
XSB   DB RST VRST VSS sg13_lv_nmos w=2u l=0.13u       $ source switch; about 80 mV drop at ss is fine for a current
XLB   DL VSS VRST VDD sg13_lv_pmos w=8u l=0.25u m=74  $ 74 level units: same current per unit as XLS; gms 140 uS
XSL   DL RST VSS VSS sg13_lv_nmos w=2u l=0.13u        $ drain switch to VSS: full VGS at every corner, < 2 mV drop
* ---- RST inverter (PMOS half of the reset switch) ----
XIN   RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP   RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u
* ---- integrator capacitor and reset switch ----
XC1   VINT VSS cap_cmim w=25.8u l=25.8u               $ 1.0 pF plate (1.5 fF/um2); two plates = 2.0 pF
XC2   VINT VSS cap_cmim w=25.8u l=25.8u
XSW   VINT RST VRST VSS sg13_lv_nmos w=4u l=0.13u     $ NMOS half: at ss 1.08 V only 0.1 V of overdrive at VRST
XSWP  VINT RSTB VRST VDD sg13_lv_pmos w=4u l=0.13u    $ PMOS half: takes the dump's top at ss; cancels part of the injection
.ends tomeli_integ

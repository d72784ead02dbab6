* Integrator, reset switch and levels
.subckt tomeli_integ VDD VSS VINT RST ILVL VREF
* ---- bias input ----
XP0   ILVL ILVL VDD VDD sg13_lv_pmos w=2u l=8u        $ 50 nA diode; 16 um2: VREF sigma 4 mV at slow
* ---- VREF branch: 100 nA through rhigh on a 2-unit replica of the level ----
XPR1  VREF ILVL VDD VDD sg13_lv_pmos w=2u l=8u m=2    $ 2 units of XP0 = 100 nA (R sets dV = I R)
XRR   VREF LR VSS rhigh w=0.5u l=45u b=16             $ 2.5 Mohm, -2300 ppm/K (Gm's tempco); dV 0.25 V: headroom at slow
XLR   VSS VSS LR VDD sg13_lv_pmos w=8u l=0.25u m=2    $ replica of the level: 2 units at 50 nA each
XCR   VREF VSS cap_cmim w=18u l=18u                   $ 0.49 pF: with R, 1.2 us filter against comparator kicks
* ---- VRST idle holder ----
XPS   VRST ILVL VDD VDD sg13_lv_pmos w=2u l=8u        $ 50 nA, same unit as XP0
XLS   VSS VSS VRST VDD sg13_lv_pmos w=8u l=0.25u      $ level unit: VSG 0.37 V at 50 nA (weak inversion), gm+gmb=ID/UT
* ---- boost gate, isolated from ILVL ----
XRI   ILVL VSS GB VDD sg13_lv_pmos w=0.15u l=10u      $ triode, about 2.5 Mohm: keeps XPB's kick off ILVL (VREF)
XCG   VDD GB VDD VDD sg13_lv_pmos w=10u l=10u m=2     $ 200 um2 MOS decap: XPB's kick on GB about 4 mV
* ---- boost, on while RST is high ----
XPB   DB GB VDD VDD sg13_lv_pmos w=2u l=0.5u m=8      $ 4.3 uA: short L keeps the kick small; m set on the bench
XSB   DB RST VRST VSS sg13_lv_nmos w=2u l=0.13u       $ source switch; about 80 mV drop at ss is fine for a current
XLB   DL VSS VRST VDD sg13_lv_pmos w=8u l=0.25u m=95  $ 95 level units, as XLS per unit: tau 16 ns with 2.35 pF
XSL   DL RST VSS VSS sg13_lv_nmos w=2u l=0.13u        $ drain switch to VSS: full VGS at every corner, < 2 mV drop
* ---- RST inverter (PMOS half of the reset switch) ----
XIN   RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP   RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u
* ---- integrator capacitor and reset switch ----
XC1   VINT VSS cap_cmim w=28u l=28u                   $ 1.18 pF plate; two: 2.35 pF, Q with the lower dV
XC2   VINT VSS cap_cmim w=28u l=28u
XSW   VINT RST VRST VSS sg13_lv_nmos w=4.7u l=0.13u   $ NMOS half: at ss 1.08 V only 0.1 V of overdrive at VRST
XSWP  VINT RSTB VRST VDD sg13_lv_pmos w=4.7u l=0.13u  $ PMOS half: takes the dump's top at ss; cancels part of the injection
.ends tomeli_integ

* tomeli_bias: bias mirror tree, from the bench's 100 nA IBIAS to one current per block
*
* Ports: VDD VSS IBIAS IGM ILVL ICMP
*   IBIAS  in:  100 nA from the bench (a current source behind 1 Gohm), into the NMOS
*               reference stack XD1/XD2 + XDC (the node sits at about 0.55 V)
*   ILVL   out: 50 nA SINK (NMOS cascoded), pulled out of tomeli_integ's PMOS diode
*   IGM    out: 50 nA SOURCE (PMOS cascoded), into tomeli_gm's reference NMOS diode (0.21 V)
*   ICMP   out: 50 nA SOURCE (PMOS cascoded), into tomeli_comp's NMOS diode
* No self-biased loop: every current is a copy of IBIAS, so nothing here needs a start-up.
*
* Both mirrors are plain cascode mirrors (reference = a bottom diode under a diode-connected
* cascode), so every bottom device sits at VDS = VGS of the reference: the kit's long NMOS has
* an early voltage of only about 2.6 V (L=10u), and an uncascoded copy at 0.8 V would read
* 20% high. Compliance: NMOS outputs work above about 0.35 V (ILVL sits near 0.8 V), PMOS
* outputs below about VDD - 0.55 V (IGM 0.21 V, ICMP about 0.25 V).
* Unit: NMOS 4u/10u, PMOS 4u/10u at 50 nA (weak inversion; WL = 40 um2 gives sigma(VT)
* 0.6 mV NMOS, 0.35 mV PMOS, about 1.4% and 0.8% sigma in current; the 2% at 3 sigma target
* asks about 180 um2 per unit and is left to the drawn core's area pass).
* Current from VDD and IBIAS, tt: IBIAS 100 nA + inner branch 50 nA = 150 nA here; the three
* outputs (150 nA) are drawn in the blocks they feed (budget 0.30 uA for the tree).
* Results at tt (schematic, bias block bench benches/block/bias.sp, plain ngspice):
*   see the bench's header; IGM, ICMP, ILVL within 1% of 50 nA.
* Estimated wire loads: 20 fF on IBIAS (about 100 um from the macro's edge at 0.2 fF/um),
*   10 fF on each of IGM, ICMP and ILVL (about 50 um between blocks), 5 fF on the mirror gates.
.subckt tomeli_bias VDD VSS IBIAS IGM ILVL ICMP
* ---- NMOS reference: 100 nA as two 50 nA units under one diode-connected cascode ----
XDC   IBIAS IBIAS NB VSS sg13_lv_nmos w=2u l=2u    $ cascode diode: gate line for the NMOS cascodes
XD1   NB NB VSS VSS sg13_lv_nmos w=4u l=10u        $ reference unit 1 (50 nA)
XD2   NB NB VSS VSS sg13_lv_nmos w=4u l=10u        $ reference unit 2 (50 nA)
* ---- NMOS outputs (1 unit = 50 nA each) ----
XNL   NL NB VSS VSS sg13_lv_nmos w=4u l=10u        $ ILVL unit
XNLC  ILVL IBIAS NL VSS sg13_lv_nmos w=1u l=2u     $ ILVL cascode (half the width: 1/2 the current of XDC)
XNI   NI NB VSS VSS sg13_lv_nmos w=4u l=10u        $ inner unit, feeds the PMOS reference
XNIC  PC IBIAS NI VSS sg13_lv_nmos w=1u l=2u       $ inner cascode
* ---- PMOS reference: 50 nA ----
XPD   PD PD VDD VDD sg13_lv_pmos w=4u l=10u        $ PMOS reference unit
XPDC  PC PC PD VDD sg13_lv_pmos w=2u l=2u          $ cascode diode: gate line for the PMOS cascodes
* ---- PMOS outputs ----
XPG   PG PD VDD VDD sg13_lv_pmos w=4u l=10u        $ IGM unit
XPGC  IGM PC PG VDD sg13_lv_pmos w=2u l=2u         $ IGM cascode
XPC   PK PD VDD VDD sg13_lv_pmos w=4u l=10u        $ ICMP unit
XPCC  ICMP PC PK VDD sg13_lv_pmos w=2u l=2u        $ ICMP cascode
* ---- estimated wire loads ----
CWB   IBIAS VSS 20f
CWG   IGM VSS 10f
CWC   ICMP VSS 10f
CWL   ILVL VSS 10f
CWNB  NB VSS 5f
CWPD  PD VSS 5f
.ends tomeli_bias

* tomeli_bias: bias mirror tree
* ---- mirror units: 8 (NMOS) or 4 (PMOS) series devices of 2u/10u on one gate; each a separate
* ---- instance, so each draws its own mismatch
.subckt tomeli_bias_nu D G S
X1 D  G n1 S sg13_lv_nmos w=2u l=10u     $ 2u x 80u: gm/ID about 16 at 50 nA, sigma(I) about 0.5%
X2 n1 G n2 S sg13_lv_nmos w=2u l=10u
X3 n2 G n3 S sg13_lv_nmos w=2u l=10u
X4 n3 G n4 S sg13_lv_nmos w=2u l=10u
X5 n4 G n5 S sg13_lv_nmos w=2u l=10u
X6 n5 G n6 S sg13_lv_nmos w=2u l=10u
X7 n6 G n7 S sg13_lv_nmos w=2u l=10u
X8 n7 G S  S sg13_lv_nmos w=2u l=10u
.ends tomeli_bias_nu
.subckt tomeli_bias_pu D G S
X1 D  G n1 S sg13_lv_pmos w=2u l=10u     $ 2u x 40u: VSG 0.55 V at tt; longer draws more gate current
X2 n1 G n2 S sg13_lv_pmos w=2u l=10u
X3 n2 G n3 S sg13_lv_pmos w=2u l=10u
X4 n3 G S  S sg13_lv_pmos w=2u l=10u
.ends tomeli_bias_pu
.subckt tomeli_bias VDD VSS IBIAS IGM ILVL ICMP
* ---- NMOS: self-cascode units, every gate on IBIAS; the wide cascode's lower VGS leaves the
* ---- unit 0.2 V of VDS (saturated, and equal in every copy); outputs work above about 0.3 V
XDC   IBIAS IBIAS NX VSS sg13_lv_nmos w=20u l=1u m=2   $ reference cascode, 100 nA: same density as the copies'
XD1   NX IBIAS VSS tomeli_bias_nu                      $ reference unit 1 (50 nA)
XD2   NX IBIAS VSS tomeli_bias_nu                      $ reference unit 2 (50 nA)
XNLC  ILVL IBIAS NL VSS sg13_lv_nmos w=20u l=1u        $ ILVL cascode; L=1u keeps its drain's pull on NL small
XNL   NL IBIAS VSS tomeli_bias_nu                      $ ILVL unit (sink)
XNIC  PD IBIAS NI VSS sg13_lv_nmos w=20u l=1u          $ inner cascode
XNI   NI IBIAS VSS tomeli_bias_nu                      $ inner unit: feeds the PMOS reference
* ---- PMOS: self-cascode units, every gate on PD (one VSG below VDD: room for the inner copy)
XPDC  PD PD PX VDD sg13_lv_pmos w=10u l=1u             $ reference cascode
XPD   PX PD VDD tomeli_bias_pu                         $ PMOS reference unit
XPGC  IGM PD PG VDD sg13_lv_pmos w=10u l=1u            $ IGM cascode; outputs work below about VDD - 0.35 V
XPG   PG PD VDD tomeli_bias_pu                         $ IGM unit (source)
XPCC  ICMP PD PK VDD sg13_lv_pmos w=10u l=1u           $ ICMP cascode
XPC   PK PD VDD tomeli_bias_pu                         $ ICMP unit (source)
* ---- estimated wire loads: 0.2 fF/um times a guessed route length
CWB   IBIAS VSS 20f    $ 100 um from the macro's edge, and the gate line
CWG   IGM VSS 10f      $ 50 um to the Gm
CWC   ICMP VSS 10f     $ 50 um to the comparator
CWL   ILVL VSS 10f     $ 50 um to the integrator
CWPD  PD VSS 5f        $ 25 um gate line
.ends tomeli_bias

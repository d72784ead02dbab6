# tomeli_gm: output resistance 0.2 Gohm against the 1 Gohm target

Seen: the gm block sweep (OUT 0.25 to 0.8 V, inputs balanced) gave 0.14 Gohm with 4u/1u NMOS
cascodes, and 0.19 to 0.26 Gohm after the changes below; the PMOS side moved its cascode
source by only 0.3 mV per 100 mV, the NMOS side by 3 to 4 mV.

Cause: the kit's lv NMOS has a low early voltage even when long: a 4u/10u device at 450 nA
gave ro of about 6 Mohm (VA about 2.6 V, DC sweep of one device), and a 4u/1u cascode at the
same current an intrinsic gain of about 30. One cascode then gives 6 Mohm x 40, about
0.2 Gohm; lowering VDS or current density changed little.

Fix so far: NMOS cascodes lengthened to 4u/2u, the NMOS mirror at 2u/10u (VGS 0.30 V, which
also keeps the input side's low-voltage cascode saturated and cut the systematic offset from
-4.2 to -1.3 nA); benches/block/gm.sp now reads 0.17 Gohm (OUT 0.4 to 0.5 V) and 0.22 Gohm
(0.65 to 0.75 V). Still open (signoff/pending, gm-rout): a regulated cascode would reach
about 10 Gohm but is a feedback loop with a stability bench of its own; a second cascode
needs about 0.12 V more than the VINT band leaves at the slow corner. The effect of the finite
resistance is a leak that grows along the ramp (about 1.5 nA over 0.3 V); it enters the model
as the output conductance.

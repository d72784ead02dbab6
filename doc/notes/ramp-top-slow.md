# Ramp top at slow: the Gm's PMOS output left saturation under VTH+

Seen: at slow (ss, 1.08 V, 0 C, res and cap wcs) the net current into VINT fell steeply over the
ramp's top (doc/notes/calrec-slow-trip.md, design review F5): a static search kept codes that
then stalled under VTH+. Schematic sweep of the core (inswitch, gm, dac; inputs shorted; OUT
swept with the Gm and the DAC on separate sources; scratch deck, plain ngspice with the kit's
corner models): the Gm's K copies sat at VSD 0.341 V (vdss 0.116 V) and its cascode XCP1 left
saturation at OUT 0.653 V; the Gm's incremental output conductance passed 5 nS at 0.703 V
(VDD - 0.377 V). The DAC stayed flat to 0.93 V. The swing's top was about 0.81 V (VRST 0.425 V,
dV 0.389 V), 0.86 V at + 3 sigma.

Cause: VCP came from two weak-inversion diodes (2u/10u and 2u/1u at 25 nA) less XCP1's VSG. That
difference follows VT and temperature, not the copies' own vdss: 0.341 V at ss, 0.214 V at ff,
1.08 V, 70 C, where the copies keep only 35 mV. The surplus at ss was the top's missing room.
The swing, meanwhile, is highest at slow: the level's VSG (ss, cold) and rhigh (wcs, cold).

Fix: (1) VCP from one PMOS diode in strong inversion (0.15u/20u at 25 nA): the mirror's VSD is
then VSG(diode) - VSG(XCP1), about vdss + 40 mV at every corner (0.188 V at ss, 0.221 V at ff,
1.08 V, 70 C); the Gm's 5 nS point moves to 0.816 V at ss. (2) The swing 15 % lower with a
capacitor 18 % larger, so the charge per pulse stays (tomeli_integ: rhigh 17 x 45 um, 2 x 28 um
plates, boost and switches scaled), and the VREF branch's mirror four times larger. VTH+ at slow
is then about 0.757 V nominal, about 0.80 V at + 3 sigma (sigma about 14 mV, measured with the
x 0.72 variant): VDD - VTH+ about 0.28 V, short of 0.33 V, against the Gm's need of 0.264 V.
(3) XCN1 17u/4u, so that the change's -0.06 nA of drift at fast is taken back (doc/attempts/
gm-drift-1.md). Figures: doc/design.md, tomeli_gm and tomeli_integ.
Tried and not kept: the swing 28 % lower (2.79 pF): VDD - VTH+ = 0.334 V at + 3 sigma at slow
(comp_mm, 30 samples), but at fast half the ramp then sits over the NMOS output's triode region
(F3: VRST 0.27 V at ff, 1.08 V, 70 C against a floor of about 0.345 V) and the model's rel_error
at fast reached 14.7 % (row 12 %). The F3 mend that would allow it is a reset level with less
corner spread; not built.
Tried and not kept: the same single diode for VCN (0.15u/20u to 40u): the NMOS output's floor at
ff, 1.08 V, 70 C stays about 0.35 V (mirror and cascode vdss 0.141 and 0.128 V).

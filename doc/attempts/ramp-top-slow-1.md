# ramp-top-slow, attempt 1: the Gm's PMOS cascode biased from one strong-inversion diode

Aim: VDD - VTH+ of at least 0.33 V at slow (ss, 1.08 V, 0 C, res and cap wcs) on a +3 sigma
sample, with the Gm and the DAC still saturated there.

Tried: VCP from one PMOS diode in strong inversion (two 0.15u/10u in series at 25 nA) in place of
two weak-inversion diodes, so that the K copies' VSD follows their own vdss (about vdss + 40 mV
at every corner) instead of VT and UT (doc/notes/ramp-top-slow.md).
Run: scratch dc sweeps of the core's schematic at slow, inputs shorted, OUT swept (plain ngspice,
the kit's corner models); the netlist as built is spice/tomeli_gm.sp.
Figure: the Gm's output conductance passes 5 nS at OUT = 0.816 V (VDD - 0.264 V), against 0.703 V
(VDD - 0.377 V) before; code 30's current +1.08 / +0.77 / +0.64 nA at 0.55 / 0.74 / 0.80 V
against +1.38 / +0.79 / +0.09 nA before.
Why it falls short of the aim: it moves the Gm's need (0.264 V under VDD), not the swing's top;
VTH+ at slow stays about 0.81 V nominal, 0.86 V at +3 sigma. Kept.

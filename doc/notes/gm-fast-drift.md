# Gm output current drifts 1 nA per 10 C at the fast corner

Seen: the core's output current at code 32 with the inputs shorted (core_mm, 30 samples) moves by
-1.0 to -1.8 nA per 10 C at fast (70 to 60 C), against -0.3 to +0.3 nA at tt and slow, and the
architecture's 0.3 nA for the worst sample. At 50 uA (10 nA of signal) that is a 10 to 18%
error after the two-point fit, more than the relative-error row allows.

Cause, found by sweeping OUT from 0.25 to 0.8 V with the core alone at fast (OUT held by a
source, code 32, 70 C and 60 C; schematic, throw-away decks outside the tree): the Gm's NMOS
output stage alone carries the slope (P side held: 12 nS; N side held: 0.1 nS). At ff, 70 C the
NMOS mirror sits at VDS 0.18 V against a vdsat of 0.15 V, so the single cascode's gain (about 30)
leaves 50 to 100 Mohm; the current is balanced only where OUT equals the mirror's input drain
(about 0.26 V), and away from it the error is that conductance times (OUT - 0.26 V), which grows
with temperature. At mid-ramp (0.44 V at fast) that is -3.7 nA at 70 C and -2.7 nA at 60 C.

Tried (same sweep, schematic, figures at OUT 0.45 V, change from 70 to 60 C):
| change | current at 70 C | I(70 C) - I(60 C) |
|---|---|---|
| as drawn (8u/40u mirror) | -3.7 nA | -1.03 nA |
| replica XBN1 0.25u/10u (VCN up, mirror VDS up) | -2.9 nA | -0.90 nA |
| cascodes longer (P 4u/3u, N 4u/4u, replicas to match) | -3.8 nA | -1.07 nA |
| mirror 16u/20u (VGS down): input cascode leaves saturation | -23.0 nA | -5.9 nA |
| mirror 4u/80u, replica XBN1 0.15u/20u (balance moves to 0.7 V) | +3.7 nA | +0.38 nA |

The last one centres the balance near mid-ramp, but the stage then leaves saturation below
0.35 V: +6 to +25 nA at the ramp's start (VRST is 0.30 V at fast and 0.27 V at ff, 70 C,
1.08 V), which costs more at 100 uA than the drift saves. None was adopted.

Fix, not built yet: the reset level must sit higher at fast (at least 0.35 V) without rising at
slow (VREF there is 0.75 V, at the PMOS outputs' limit): a level with less corner spread than
one PMOS VSG (0.30 V at fast to 0.425 V at slow), for example with a PTAT part; the NMOS output
can then be biased with 50 mV more VDS and its balance moved to mid-ramp. Listed in
signoff/pending (gm-drift-fast, with F3).

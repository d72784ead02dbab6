# dac: the sink reference diode made the LSB rise 2.9 %/10 C at fast

Seen: at fast the model's drift_na followed the calibrated code at about 0.077 nA a code
(doc/notes/gm-drift-dac-tempco.md). The DAC alone (scratch deck: tomeli_dac, 50 nA into a W=1u
L=8u diode on IREF, OUT at 0.435 V, ff, 1.32 V, dc op at 60 and 70 C) gave an LSB, (I(0) -
I(63)) / 63, of 1.1816 and 1.2157 nA: +2.9 %/10 C. At tt and ss the same deck gave +0.7 %/10 C.
Zero-volt sources in a copy of the netlist split it: PA to PB +0.6 %, the sinks against the NB
diode +2.2 %.

Cause: NB, four units as a diode, sat at VDS = VGS = 0.080 to 0.089 V at ff, 70 and 60 C (2.8
to 3.1 UT), while the sinks sit on the self-cascode level VM, 0.112 to 0.118 V (3.8 to 4.1 UT). In
weak inversion the current goes as 1 - exp(-VDS/UT): the diode ran 6 % short of saturation at
70 C, 4 % at 60 C, the sinks 2 %, so every sink copied NB by 3.4 % at 60 C and 5.7 % at 70 C. A
unit's VGS falls as it warms, so the gap grew with temperature. Forcing NB's drain to VM in the
scratch deck (an ideal source) took the LSB's coefficient to +1.2 %/10 C.

Fix (spice/tomeli_dac.sp, layout/dac.py): three of NB's four units now sit under a cascode on VCN
like the bits' (m=3), so they see the sinks' VDS; the fourth is a diode on VBN that carries the
current of a level shift (tomeli_dac_shift, 20 series W=0.15u L=4u, about 0.14 V at ff 70 C),
which puts the cascode's drain NBT that far above VBN. PB's 4 LSB feed all four, so the diode
unit still weighs a quarter: LSB = 4 LSB_PB / (3 + 1/r) with r the sink/diode ratio. The same
scratch deck: +1.29 %/10 C at fast (1.1416 to 1.1564 nA), +0.56 %/10 C at tt and +0.57 %/10 C
at ss; NBT at 0.227 V at ff 70 C (0.136 V at NBX: 3 UT across the cascode) and 0.561 V at ss 0 C.
A level shift of one device (W=0.15u L=10u) gave only 45 mV and +2.1 %/10 C; eight series 10 um
devices gave +1.3 %/10 C but widened the drawn core by 5 um, so the shift is drawn in the 4 um
band instead. The drawn core grew from 75.2 x 163.4 to 75.2 x 165.4 um (12,435 um2; `make
layout`, `signoff run signoff/core.toml --only drc,lvs -j 2`: DRC clean, LVS matched).

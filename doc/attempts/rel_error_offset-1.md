# rel_error_offset, attempt 1: the DAC's reference from a replica of the Gm's cell (left out)

Case: the row rel_error_offset (model, nominal sample, an input offset of +-4.5 mV planted in
series with the GP-side gates of the input and triode pairs, search, dead-time-corrected two-point
fit, 10 C step, 12 %). On the netlist before this change: 12.99 % at fast, +4.5 mV (code 46, the
residual's drift +1.05 nA over the step; 8.94 % at -4.5 mV), 8.99 / 10.56 % at tt, 10.72 % at
slow, -4.5 mV (model bench, `signoff sim signoff/tomeli.toml model --corner C --samples 0 --at
vos=...`, extracted core). Cause: the LSB is a fixed share of IGM (flat over temperature, +1.2
%/10 C at fast in the DAC's own devices), while the offset current that the code cancels is Gm
x Vos, which falls about 3.2 %/10 C at fast.

Tried: the DAC's reference current made from a replica of the Gm's cell, a composite of the input
pair's geometry biased at a fixed V0 = I1 x R (rppd, about 400 kohm), its output current taken
off by PMOS copies, so that the LSB scales as Gm does.

Seen (scratch decks outside the tree, schematic, DAC alone with the replica): the LSB fell 1.68
%/10 C at fast against the Gm's 3.21 %, most of the way; but the mismatch bench gave an LSB of
0.886 to 1.262 nA at tt over 30 samples (the replica's pair and the copies multiply the spread of
XMR and MA by about 1.5; dac_lsb is 0.8 to 1.3 nA), and the replica with its resistor and copies
needs 1,000 to 1,600 um2.

Why left out: the area alone worsens the listed miss dac-area (8,937 um2) by over a tenth, and
the LSB's spread leaves dac_lsb little room. Not built.

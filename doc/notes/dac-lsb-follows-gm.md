# The DAC's LSB did not follow Gm over temperature: a die with a large offset drifted

Seen: the model with an input offset of +4.5 mV planted in series with the GP-side gates of the
Gm's pairs (row rel_error_offset, nominal sample, extracted core) ended its search on code 46 at
fast; over the 10 C step the residual moved +1.05 nA and the held fit's error was 12.99 %
against 12 %. A die's own offset of that size is inside the DAC's reach.

Cause: the LSB was a fixed share of IGM, a copy of the flat IBIAS, and rose a little with
temperature in the DAC's own devices (+1.19 %/10 C at ff, 60 to 70 C; +0.66 at tt, +0.70 at ss),
while the offset current that the code cancels is Gm x Vos, and Gm falls about 3 %/10 C (-3.2 at
fast). The part of the residual that the code cancels then moves by the gap times the offset
(doc/notes/gm-drift-dac-tempco.md gives the same mechanism over the mismatch samples).

Fix: XRG, 0.63 Mohm of rppd between the core's IGM pin and the Gm's reference diode XMR. The
DAC's MA hangs on the top of XRG, IGM x R (about 32 mV) above XMR's gate; in weak inversion its
current carries exp(IGM R / n UT), whose exponent falls as UT rises. LSB over 10 C after it (DAC
alone, schematic, 50 nA into the W=1u L=8u diode through the same resistor, OUT 0.3 / 0.5 / 0.75
V, codes 0, 32 and 63, dc op; scratch decks outside the tree): -0.54 %/10 C at ff, 1.32 V, 60 to
70 C; -1.16 at tt, 17 to 27 C; -1.05 at ss, 1.08 V, 0 to 10 C. The gap to Gm is 2.7 / 1.8 / 1.8
%/10 C (4.4 / 3.7 / 3.5 before). A larger R closes more of the gap at fast but moves the LSB
across the corners by the same exponential (doc/attempts/gm-drift-3.md).

The first form kept MA at six 1.1u/8u (16 LSB with the lift) and made PA four units: the DAC drew
0.0725 uA at ss, 0 C against its 0.07, xne and xnf on IREF doubled, and PC and PD, at 1/32 of
PA's W/L, ran the cascodes' replicas light, so the output resistance at code 63 fell to 2.37
Gohm at ff, 70 C (3 Gohm aimed at; 6.07 at tt). Built: MA six 0.55u/8u (8 LSB), PA two units, PB
one, PC and PD two series 0.5u/10u (1/8 of PA's W/L, as before): 0.069 / 0.064 / 0.058 uA, 4.88 /
15.0 / 21.8 Gohm at code 63, LSB 1.111 / 1.118 / 1.080 nA at ff / tt / ss. The row is met at
every corner (doc/attempts/rel_error_offset-3.md).

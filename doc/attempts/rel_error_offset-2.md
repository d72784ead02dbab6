# rel_error_offset, attempt 2: a degenerated DAC reference, MA as a twin of XMR (left out)

Case and cause as in rel_error_offset-1.md.

Tried: PA with an rppd resistor in its source (about 900 um of rppd), MA drawn as a twin of the
Gm's reference diode XMR, so that in weak inversion PA's copies, and the LSB, gain exp(I R / n UT), which falls with
temperature against the flat IGM.

Seen (scratch decks, schematic, benches/dac_mm.sp's fixture with the changed DAC, 30 samples): the
LSB at slow spread 0.865 to 1.233 nA, against 0.965 to 1.151 before. The smallest LSB sets the
reach: at slow it would fall by over a tenth from 7.86 mV (the listed miss dac-reach-slow). The
exponential also scales MA's mismatch by (1 + x), x = I R / n UT.

Why left out: the reach at slow, a listed miss, worsens by over a tenth. Not built.

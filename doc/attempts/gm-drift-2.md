# gm-drift, attempt 2: a DAC reference from a replica of the pair (analysis, not built)

Tried on paper: the LSB as the differential output of a half-scale replica of the Krummenacher
pair driven by a flat offset (28 nA x rppd 300 kohm = 8.4 mV), so that LSB ~ Gm over temperature.
Figures (estimates from the kit's Pelgrom coefficients and the Gm's own sizes, not simulated):
the replica's output difference is 3.4 nA out of two 56 nA branches; 1 % mirror mismatch is 16 %
of the LSB and the replica's 1 mV offset another 12 %; dac_lsb (0.8 to 1.3 nA) and the reach
(8 mV at every sample) would fail on samples. With a 30 mV offset the sigma falls to about 4 %,
but rppd then needs about 1.1 Mohm (about 1,100 um2), the replica about 0.3 uA (Gm and DAC over
their 1.77 uA), and rppd's +-10 % moves the LSB by as much over corners.
Why it falls short: area, supply and the LSB's spread, on a core already over its area.

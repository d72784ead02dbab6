# gm-drift, attempt 3: an LSB with a negative coefficient from a degenerated reference (analysis)

Tried on paper: PA (the DAC's 9.2 nA PMOS reference diode) with a resistor R in its source, its
copies without; in weak inversion the copies gain exp(I R / n UT), whose coefficient is
-x (1/T - tc_R) for x = I R / n UT. With rhigh, x = 0.6 gives -0.34 %/K (LSB -2.4 %/10 C, the
Gm's), R = 2.4 Mohm (about 900 um2). Corners: x scales with R / UT, so the LSB moves +31 % at slow
(wcs, 0 C) and -21 % at fast: dac_lsb fails at slow (1.40 nA against 1.3). With rppd (tc
+170 ppm/K, +-10 %) the same coefficient needs x = 1.1, 4.3 Mohm at 9.2 nA (about 16,000 squares).
Why it falls short: the exponential turns the resistor's process spread into LSB spread; a flat
resistor of that value does not fit. Not built. What remains: an offset sigma near 0.7 mV (today
1.3) together with tc_LSB near 0 (design review of this change, V5).

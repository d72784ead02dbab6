# DAC mismatch bench: the bits do not add to 0.1 LSB

Seen: with the DAC's 64 operating points replaced by code 0, the six single bits, 31 and 63, and
every other code built as code 0 less its bits' currents, dac_dnl_worst failed at fast (0.563
LSB at sample 9, three samples over 0.5) where the 64-point bench had given at most 0.319
(`signoff run signoff/tomeli.toml`, dac_mm, schematic).

Cause: the bits share VBN, whose load (gate current of on and off units, the off units' channels
in triode) changes with the code, so a code's current is not exactly the sum of its bits'
currents: the measured I(31) lies 0.09 LSB (tt) to 0.24 LSB (fast) under the sum
(superpos_lsb), and the built steps next to the measured ones took that error as DNL.

Fix: measure each major carry's two ends (2^k - 1 and 2^k, k = 0..5) as they are. With OUT held,
every step c -> c+1 is the major carry of c's lowest zero bit, so the six measured carries give
every step's size; 12 operating points instead of 64 (about 9 s a run instead of 60). The worst
step at fast over 30 samples is again 0.319 LSB, the same as the 64-point bench. The bench
still prints superpos_lsb, and tests/cases/dac_mm_carry_measured.sp holds a carry that differs
from its bits' sum.

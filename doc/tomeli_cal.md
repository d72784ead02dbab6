# tomeli_cal: description of the calibration logic (not built yet)

SystemVerilog, synthesised to kit cells (at most 300 cells). Ports: CLK (32.768 kHz), RST_N,
PULSE (asynchronous, from tomeli_comp) in; SHORT, HOLD, D[5:0], DONE, ERR out.

Sequence (the plan's section 4): while RST_N is low, SHORT and HOLD are high. After RST_N
rises they stay high for 32 cycles (about 1 ms, R4). Then for bit 5 down to 0: set the trial
bit, keep HOLD high for 2 cycles, clear the pulse counter, release HOLD and count PULSE for 66
cycles (2.01 ms); keep the bit if at least one pulse came. Then step one code back, release
SHORT and HOLD, raise DONE and sleep until the next reset. ERR rises when the search ends at
code 0 (no step back possible) or at 63; the code stays at the end it reached.

Rules that the logic and its bench must keep:
- PULSE clocks a small saturating counter; the FSM clears it before and reads it after each
  window through a two-flop synchroniser. Pulses are as short as 40 ns and up to 110 kHz.
- HOLD edges are never counted (doc/design_review.rst, case 1): the analog side keeps PULSE low
  while HOLD is high (PULSE = fired AND NOT HOLD in tomeli_comp, shown by the hold bench at
  every corner), and the logic clears its counter after HOLD falls and before the window
  opens. The logic bench toggles HOLD with no pulse due and checks that nothing is counted.

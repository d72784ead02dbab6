# Review table: findings R1 to R12 of the plan's design review

Each finding of the plan's review (findings R1 to R12 of the design review of the
architecture), the bench, test or recorded run of this project that covers it, and its status.
"Met" figures come from `signoff run signoff/tomeli.toml` on the schematic (every analog block
as transistors, estimated wire loads, no layout yet) at the corners tt, slow (ss, 1.08 V, 0 C)
and fast (ff, 1.32 V, 70 C). The later cases of a second review are in doc/design_review.rst.

| id | finding (short) | covered by | status now |
|---|---|---|---|
| R1 | Krummenacher pair cannot linearise in weak inversion | gm bench (row gm_linearity, every corner); gm/ID table in the header of spice/tomeli_gm.sp | pair composite gm/ID 11, triode pair in strong inversion; gm50_dev_pct -0.68 / -1.08 / +0.19% at tt / slow / fast on the schematic. The extracted core's run waits for the drawn core (pending: core-layout) |
| R2 | comparator-timed reset leaves VINT above VRST | conv prints vopen_mv at 100 uA and 1 mA, every corner; tomeli_integ boosts its level while RST is high (tau about 17 ns at tt) | 0.31 / 1.21 mV at tt, 5.6 / 6.7 mV at slow, -0.20 / 0.79 mV at fast (100 uA / 1 mA): the 1 mV target is missed at slow and just at tt 1 mA (pending: vopen-r2). The model will take vopen from conv |
| R3 | start-up row cannot be met from reset release | startup bench: power-up in the logic's reset state (SHORT and HOLD high), both fall at 1 ms, 100 uA | first pulse 30.5 us at tt, 36.0 us at slow, 29.4 us at fast (row 150 us). The recorded run of the whole power-up with the logic waits for tomeli_cal (pending: tomeli_cal) |
| R4 | top search bit decided before the bias settles | 1 ms pre-hold in the logic; a recorded transistor run through bit 5 at slow | not covered yet: tomeli_cal and the recorded run are not built (pending: tomeli_cal, r4-bit5-run) |
| R5 | DAC reach set in nA, offset in mV | tomeli_dac takes its LSB from the Gm's reference diode (IREF = IGM node); its block bench prints lsb_ratio_60_40 | LSB follows IGM: ratio 1.496 for 1.5 at tt (block bench); reach_mv at every corner and sample waits for the model (pending: model) |
| R6 | reset can stick on at 1 mA | conv at 1 mA, every corner (a missing pulse train stops the run); comp bench prints vth_lo | pulses at every corner; reset 73 to 83 ns; VTH- - VRST about 0.28 V at tt (block bench) against 40 mV plus 4 sigma |
| R7 | comparator delay judged on the wrong ramp | comp bench runs the whole front end at 1 mA (the corner's own Gm and C) and a second comparator on a slow ramp for the static VTH+ | delay 31 / 42 / 26 ns at tt / slow / fast (row 200 ns; budget 60 ns tt, 100 ns every corner) |
| R8 | T + 10 C leaves the temperature range | the model steps 10 C inward at the range ends | not covered yet: the model is not built (pending: model) |
| R9 | relative-error budget did not add up | model prints the error at each load; comparator delay and dead time from comp and conv | delay within budget; dead time 121 ns at tt in the block bench against 120 ns (pending: comp-dead-time); per-load error waits for the model |
| R10 | offset-current drift | gm bench prints ioff_na; model drift_na over 30 samples | systematic offset -1.2 nA at tt (0.31 mV), -3.5 nA at fast (1.0 mV) against 0.3 mV (pending: gm-offset); sigma and drift wait for the mismatch runs and the model (pending: mismatch, model) |
| R11 | charge per pulse below its floor at the fast corner | conv (row q_per_pulse, every corner); corner table of dV in the header of spice/tomeli_integ.sp | q 2.91 / 3.25 nC at tt, 3.40 / 3.74 at slow, 2.81 / 3.01 at fast (100 uA / 1 mA), inside 1.5 to 6; dV spread -8.5 to +8.4% over corners (block bench) |
| R12 | residual window against LSB spread, DNL and area | tomeli_dac: unit sinks of 30 um2 as separate instances; model prints the worst DNL over samples | units built as planned (systematic 31 to 32 step 0.004 LSB at tt, block bench); DNL at 3 sigma by Pelgrom estimate 0.49 LSB, not simulated; the residual row waits for the model (pending: model, mismatch) |

What was not run: no mismatch sample, no run at the range crossings, no extracted netlist, no
model and no logic. The figures above are from one `signoff run` of the schematic, and from the
block benches (`make blocks`) where a row says "block bench".

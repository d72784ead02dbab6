Tomeli: design review table
===========================

Every finding of the plan's design review (R1 to R12), the case of the second review of the plan
(case 1) and the findings of the review of the first cut (F1 to F4), with the failing case, its
severity, the fix and the bench, test or recorded run of this project that covers it. Figures
come from the schematic unless a row says "extracted" or "model", and name their run; the
corner figures of the whole circuit are those of ``signoff run signoff/tomeli.toml`` as quoted in
README.md. Severity: high (a locked row fails or a sample is lost), medium (a row holds only by
luck or the check cannot see it), low (a figure of the wrong circuit).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 22 20 15

   * - id
     - severity
     - finding and failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - The Krummenacher pair cannot linearise in weak inversion: a 200 nA tail with K = 2 asks gm/ID >= 20, where a saturated and a triode device on one gate act as one transistor; -15% at 50 mV, gm_linearity fails at every corner.
     - Pair and triode pair in strong inversion (composite gm/ID 11), K x I_tail = 1.1 uA (K = 5, 225 nA tail).
     - gm bench (row gm_linearity, every corner, extracted core once drawn; row core_gm_linearity of signoff/core.toml); gm/ID table in doc/design.md
     - met: see README.md (gm_linearity, extracted core)
   * - R2
     - high
     - The comparator-timed reset leaves VINT far above VRST: a 0.1 uA follower has a 0.67 us time constant with 2 pF, so a 60 to 150 ns reset leaves 37 to 81 mV and Q at 100 uA falls to about 2.1 nC.
     - Level boosted while RST is high (74 units switched in, time constant about 17 ns at tt); minimum reset width from a timer; VREF from its own branch.
     - conv prints vopen_mv at 100 uA and 1 mA, every corner; doc/crossings.md
     - boost works; the 1 mV target is missed at slow and at three crossings (up to 3.6 mV): signoff/pending vopen-r2
   * - R3
     - high
     - The start-up row cannot be met from reset release: the macro calibrates for about 13 ms with the inputs shorted.
     - The startup bench powers up in the logic's reset state (SHORT and HOLD high) and releases both at 1 ms, timing the first pulse from HOLD falling.
     - startup bench (row startup, every corner), at the calibrated code of its corner
     - met: see README.md; the power-up with the logic is recorded on transistors at slow (doc/calibration_record.md)
   * - R4
     - high
     - The top search bit can be decided before the bias settles (mirror and DAC gates of several pF at 32 to 100 nA at ss, 0 C).
     - 32-cycle (1 ms) pre-hold after RST_N before the first window.
     - logic bench (pre-hold of 32 to 33 cycles checked in every case); a recorded transistor run from the supply ramp through DONE at slow, offsets of both signs (make calrecord)
     - logic bench met (failures 0); the record (doc/calibration_record.md, make calrecord) shows the DAC's VBN within 0.3 mV only 1 to 57 us before the first trial bit at slow, 0.4 mV under its settled value: no margin left (signoff/pending dac-vbn-settle)
   * - R5
     - high
     - The DAC's reach was set in nA and the offset in mV: Gm +25% with the LSB -30% reaches only 4.3 mV.
     - LSB from the Gm's own reference diode (LSB = IGM/48 x 1.1 by geometry, 1.10 nA at tt); the source is 32 units of the same reference.
     - dac_mm (row dac_lsb, 30 samples every corner); core_mm margin_lsb (row core_reach); the model's reach_mv (each sample's own Gm, extracted core); the logic bench at +-8 mV and past
     - met: reach_mv 7.8 to 10.1 mV over 90 samples (``signoff run signoff/tomeli.toml -j 6``); no sample ends with ERR; the logic bench ends at 0 and 63 with ERR past the reach
   * - R6
     - high
     - The reset can stick on at 1 mA: the level rises about 40 mV under the Gm's current, within the comparator's offset of a VTH- set 50 mV above VRST.
     - VTH- far above VRST (about 0.27 V at tt) and the boosted level of R2.
     - comp_mm (row comp_release: VTH- - static VRST >= 40 mV, 30 samples every corner); conv reset_ns at 1 mA
     - met: 148 mV or more over all samples (``signoff run signoff/tomeli.toml -j 6``), schematic
   * - R7
     - medium
     - The comparator delay was to be judged on a fixed 200 nA ramp, not the corner's own (about 0.07 V/us at ss with cap wcs).
     - The comp bench runs the whole front end at 1 mA; a second comparator on a slow ramp relative to its own VREF gives the static VTH+; the delay is timed from VINT crossing its own threshold (VREF of the front end plus VTH+ - VREF of the second).
     - comp bench (row comp_delay, every corner) and its tests
     - met: see README.md
   * - R8
     - medium
     - T + 10 C leaves the temperature range at the slow and fast corners.
     - Step 10 C inward at the range's ends (0 to 10 C, 70 to 60 C).
     - core_mm drift_na (steps inward); the model bench (T + 10 C at 0 C, T - 10 C at 70 C, both ways at 27 C; tests/model)
     - done
   * - R9
     - medium
     - The relative-error budget did not add up near 250 uA.
     - Budget at each load; compression <= 2%; dead time <= 120 ns typical.
     - the model's error at each load (err_<load>u_pct, 30 samples every corner); comp block bench dead time 119 ns at tt
     - met at every corner: at most 7.3 / 7.2 / 10.3 % at tt / slow / fast, model, extracted core (``signoff run signoff/tomeli.toml -j 6``); six attempts in doc/attempts/rel_error-*.md
   * - R10
     - high
     - Offset-current drift was 2.5 times its allocation: a fixed DAC code leaves Gm x Vos to drift with the Gm's temperature coefficient.
     - Offset sigma <= 1 mV (F1 resizing); drift <= 0.3 nA at the worst sample.
     - core_mm drift_na over 30 samples at every corner; the model's drift_na (metering mode, extracted core)
     - model drift_na over 90 samples (``signoff run signoff/tomeli.toml -j 6``): -0.50 to +0.32 nA at tt, -0.30 to +0.49 at slow, -0.71 to +0.24 at fast (was -1.8 before the NMOS cascodes of doc/attempts/rel_error-4.md); it follows the calibrated code (doc/notes/gm-drift-dac-tempco.md, doc/notes/dac-diode-tempco.md; signoff/pending gm-drift)
   * - R11
     - medium
     - Charge per pulse fell below its floor at the fast corner with a swing of one bare VGS.
     - Swing set by a resistor (dV = 100 nA x 2.96 Mohm) on a replica of the level, so dV spreads with the resistor and not with VGS; first rppd (+-10 %), now rhigh (+-25 %, chosen for its temperature coefficient, doc/attempts/rel_error-6.md).
     - conv (row q_per_pulse, every corner, extracted core); doc/crossings.md
     - met at every corner: 1.97 to 4.56 nC (conv, extracted core (``signoff run signoff/tomeli.toml -j 6``)); crossings 2.08 to 4.22 nC with rppd (doc/crossings.md, an earlier netlist); the +-15% spread target is missed (signoff/pending q-spread)
   * - R12
     - medium
     - The residual window conflicted with LSB spread, DNL and area.
     - Unit sinks as separate instances in weak inversion, 45 um2 of gate then 60 um2 (doc/attempts/dac_dnl-3.md); core budget 10,000 um2 (missed: 14,057 um2).
     - dac_mm (rows dac_dnl, dac_dnl_worst, dac_monotonic, 30 samples every corner); the model's residual row
     - DAC rows met (carry -0.33 to +0.37 LSB); residual met at every corner and sample: 1.10 to 2.75 nA (``signoff run signoff/tomeli.toml -j 6``) (fast was up to 4.76 nA before the NMOS cascodes of doc/attempts/rel_error-4.md); recorded on transistors at slow: 3.03 and 3.32 nA (doc/calibration_record.md)
   * - case 1
     - high
     - PULSE was not defined while HOLD is high: taken after the OR with HOLD, every HOLD edge would be a PULSE edge that the calibration counts.
     - PULSE = fired AND NOT HOLD, taken before the OR; HOLD also clears the comparator's latch; the logic clears its counter after HOLD falls.
     - hold bench (rows pulse_quiet_in_hold and pulse_after_hold, every corner); comparator block bench; the logic bench (HOLD toggling with no pulse due counts nothing; the counter is clear whenever a window opens; a comparator that ORs HOLD into PULSE still gives the same codes)
     - met on both sides
   * - F1
     - high
     - The Gm's output offset was 12 nA sigma (3 mV), three times its target: 4 um2 follower sinks in weak inversion pass their VT error 1:1 to the input; 1 to 2% of samples would end the search at code 0 or 63.
     - Follower sinks 64 um2 (four 2u/8u), followers 4u/40u, PMOS loads 180 um2, K copies 45 um2 each as separate instances, NMOS mirror 320 um2.
     - core_mm (rows core_ioff: 3 sigma within +-25 nA; core_reach: margin >= 2 LSB; 30 samples every corner)
     - met: sigma 4.9 to 5.2 nA, 3 sigma -18.0 to +13.6 nA, least margin 18.5 LSB (``signoff run signoff/tomeli.toml -j 6``); 4.5 to 5.9 nA over the crossings (doc/crossings.md, an earlier netlist)
   * - F2
     - medium
     - The comp bench's slow ramp was fixed at 0.55 to 0.75 V and barely bracketed the thresholds at slow and fast.
     - Ramp relative to the second instance's own VREF, from -90 mV to +50 mV and back to -80 mV; the run fails unless the hysteresis lies in 15 to 60 mV and the delay is positive.
     - comp bench and its tests (tests/cases/comp_*.sp); comp_mm (row comp_hyst)
     - fixed; comp_hyst met at every sample (26 to 42 mV); the thresholds are read on the ramp ahead of its 10 kohm, which the hysteresis switch's kick does not reach (doc/notes/comp-bench-kick.md)
   * - F3
     - medium
     - At ff, 70 C, 1.08 V the static VRST is 0.27 V, under the about 0.30 V that the Gm's NMOS output needs there: the ramp's first part runs with the output sink at its saturation edge.
     - Not mended: a reset level with less corner spread is needed (doc/notes/gm-fast-drift.md).
     - doc/crossings.md (conv and gm at the crossing)
     - converts there (3.00 nC at 1 mA, 2.68 at 100 uA; doc/crossings.md, an earlier netlist); listed in signoff/pending (f3-vrst-fast)
   * - F4
     - low
     - The corner benches used the typical code 29, which at fast leaves about -0.4 nA, a circuit the calibration would never leave.
     - Each whole-circuit bench (conv, comp, startup, hold) first runs the calibration's search on a fixture core with SHORT high at its own corner (benches/meas/trim.ctl) and prints code, ires_na, thr_na and cal_err.
     - the four benches at every corner; tests/cases/trim_*.sp
     - fixed: see README.md for the codes

What was not run: mismatch on the whole-circuit transients (their rows run at the nominal
sample; the model carries mismatch into the residual and the error). The rows' figures are those of the last
``signoff run`` quoted in README.md; block figures name their runs in doc/design.md and
doc/crossings.md.

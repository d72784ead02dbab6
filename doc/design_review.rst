Tomeli: design review table
===========================

Every finding of the plan's design review (R1 to R12), the case of the second review of the plan
(case 1), the findings of the review of the first cut (F1 to F4) and of the calibrated design (F5
to F13), the review of the change that answers F5 and F12 (V1 to V9) and a planted offset (O1),
with the failing case, its severity, the fix and the bench, test or recorded run of this project
that covers it. Figures come from the schematic unless a row says "extracted" or "model", and
name their run; the corner figures of the whole circuit are those of ``signoff run signoff/tomeli.toml`` as quoted in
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
     - the model's error at each load (``err_<load>u_pct``, 30 samples every corner); the model's dead time on the extracted core (t_dead_ns)
     - met at every corner: at most 6.96 / 7.16 / 10.46 % at tt / slow / fast, model, extracted core, dead-time-corrected fit (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists); dead time 103.5 to 117.1 ns at tt; six attempts in ``doc/attempts/rel_error-*.md``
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

   * - F5
     - high
     - At slow the ramp's top starved the net current: VTH+ 0.839 V, 0.24 V under VDD, where the Gm's PMOS cascode and the DAC's source cascode left saturation; a code that a one-chord search kept stalled under VTH+, and the recorded -5 mV calibration ended one code below the static search.
     - The Gm's PMOS cascode biased from one strong-inversion diode (its 5 nS point from VDD - 0.377 V to VDD - 0.264 V); the swing 15 % lower with a 2.35 pF capacitor (charge per pulse kept); the model's and the benches' search decide each trial on the code's current along a dc sweep of VINT from the held level to VTH+, and the model searches each sample also with its offset half an LSB either way.
     - model (row residual_halflsb: the worst of the three searches, 0.5 to 4 nA, 30 samples every corner); benches/meas/trim.ctl and its tests (tests/cases/trim_*.sp); make calrecord at slow (doc/calibration_record.md); doc/attempts/ramp-top-slow-1..3.md
     - residual_halflsb met: 1.40 to 2.78 nA (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists); at slow the benches' search and the model's nominal sample both end on code 28 with 2.54 nA, and the recorded calibrations end on the benches' code or one below (+5 mV: 47 against 48; -5 mV: 10; -1.7 mV: 22; doc/calibration_record.md); VDD - VTH+ at +3 sigma about 0.28 V against the 0.33 V aimed at: missed after three recorded attempts (signoff/pending ramp-top-slow)
   * - F6
     - medium
     - PULSE toggled at the macro's pin during calibration (PULSE = fired AND NOT HOLD, and HOLD is low in every window): 44 and 13 pulses before DONE in the records at +-5 mV.
     - tomeli_cal's PULSE_OUT = PULSE AND DONE is the macro's pin; the search counts the ungated PULSE.
     - logic bench (``make logic``: no PULSE_OUT edge before DONE in any case, PULSE_OUT against PULSE AND DONE at every edge, each PULSE after DONE on the pin, the search's own pulses checked at -8, -5, +5 and +8 mV); two planted RTL bugs (pin ungated, pin gated by HOLD) in benches/logic/mutants.sh; the flow (PULSE_OUT timed from DONE); make calrecord prints pin_pulses before DONE
     - fixed: 0 failed checks of 92,613, both planted bugs caught; the flow's rows met (``signoff run``); pin_pulses 0 in the three records at slow (+5, -5 and -1.7 mV; doc/calibration_record.md)
   * - F7
     - medium
     - The model's transient deck stood a B-source and ideal code drivers in for the core.
     - The extracted core with kit inverters on D0..D5 in the transient deck; agree prints op_relaxed.
     - model bench (period_1m_dev_pct against the transistor transient of each sample); agree bench
     - fixed: period_1m_dev_pct +2.0 to +3.8 % over the 90 samples, the model's period the longer (cause not found, signoff/pending model-period); op_relaxed 0 in agree at every corner, one model deck rerun at reltol 1e-3 (slow sample 17, signoff/pending model-reltol); the transient costs about 55 s a run (signoff/pending ci-budget)
   * - F8
     - medium
     - Views were misnamed: dac_mm judged the DAC's schematic while the docs said extracted, and a 'tool:' row described the project's own mix of views.
     - dac_mm says in its first lines that it runs tomeli_dac's schematic and why (through the extracted core it would take about 20 s a run against 0.55 s); the 'tool:' row is gone; README.md's results table gives each row's views.
     - README.md results table; benches/dac_mm.sp
     - fixed
   * - F9
     - medium
     - The crossings record was of an earlier netlist.
     - ``make crossings`` rerun on this change's netlists; doc/crossings.md names the commit, and the rows that quote it were updated.
     - doc/crossings.md
     - see doc/crossings.md (conv section rerun; the block sections stay of the earlier netlist, as it says)
   * - F10
     - medium
     - No bench converted below 50 uA: conv's 2 us step stopped ngspice at the first reset.
     - conv measures five pulses under 50 uA with a 100 ns step ceiling (200 ns stopped it at slow); a row of the project's own, conv_10u, at every corner.
     - conv bench (row conv_10u); tests/cases/conv_known5.sp, conv_badnpul.sp, conv_nonpul.sp
     - see README.md (conv_10u)
   * - F11
     - medium
     - The reset dead time became the error at low load: a two-point fit at 50 uA and 1 mA read 10 uA 16.9 % low on transistors at tt.
     - The fit corrects each rate for the dead time, f / (1 - f t_d), t_d from the delay and reset width at the corner and sample (model/tomeli.py); the model prints the corrected err_pct and err10_pct (the rows) with the uncorrected beside them; the datasheet gives the formula and t_d per corner.
     - tests/model (a rate curve with a known dead time fitted exactly; a negative, missing or garbled dead time fails); model bench
     - fixed: err_pct 2.69 to 10.46 % corrected against 2.88 to 10.84 % uncorrected; err10_pct 13.1 to 52.6 % against 12.9 to 50.7 % (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists); the 10 uA error is the residual's drift and the noise estimate, not the dead time (signoff/pending rel-error-10u)
   * - F12
     - medium
     - Offset drift grew with the code's distance from mid-scale: the LSB is a fixed share of IGM while the offset current follows Gm.
     - Three attempts recorded (doc/attempts/gm-drift-1..3.md): XCN1 17u/4u built; a reference from a replica of the pair and a smaller offset, sized only.
     - model drift_na over 30 samples every corner
     - missed after three recorded attempts: -0.42..+0.43 nA at tt, -0.40..+0.42 slow, -0.14..+0.82 fast against 0.25 nA (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists; signoff/pending gm-drift); rel_error met (at most 10.46 %), the 8 % aimed at missed at fast
   * - F13
     - low
     - Measurement code without known-answer tests, and slips.
     - Tests for gm.sp's gm50_dev_pct at two sweep steps (tests/cases/gm_*.sp), agree.ctl (agree_*.sp), the model's worst-of-temperatures and drift picks in both orders (tests/model); the datasheet's PULSE width from the run; README's bias-copy rows named as the project's; level-current and vrst-dip name their runs.
     - make test
     - fixed

   * - V1
     - high
     - The change answers only the headroom half of F5. The search in the model and in the benches' trim still decides each trial on one chord at mid-ramp, and no check sees the ramp's top. On the changed design the Gm alone still loses 0.31 nA from mid-ramp (0.55 V) to 0.74 V and 0.43 nA to 0.80 V (ss, 1.08 V, 0 C, inputs shorted, OUT swept, nominal, schematic: ``benches/block/run.sh vcnchk ss 1.08 0``, a deck of this review). That is a third to a half of an LSB (1.15 nA), the same size as the code error that F5 recorded (one code, 3.32 against 2.28 nA). F5's checks were not run: model at slow over 30 samples with the offset moved half an LSB either way, and trim's code against the recorded calibration at slow.
     - As F5 asks: each trial decided on that code's measured current along a dc sweep of VINT, from the held level to VTH+. Then F5's checks on the extracted core of the changed layout.
     - model at slow, 30 samples, offset +-0.5 LSB (residual at most 4 nA); make calrecord at slow (trim's code equal to the recorded one). Not run in this review.
     - answered: the model and trim decide on measured ramps to VTH+ (F5); residual_halflsb met at every corner (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists); make calrecord at slow in doc/calibration_record.md
   * - V2
     - medium
     - The +3 sigma headroom at slow holds by 3.6 mV. 1.08 - (0.705 + 3 x 0.0138) = 0.3336 V against 0.33 V. The sigma comes from 30 schematic samples. Its one-sided 95 % upper bound is 1.28 x 13.8 = 17.7 mV, and with that the +3 sigma sample leaves 0.322 V. The mean taken (0.705 V) is the nominal VREF (0.7056 V). The 30 samples run from 0.6867 to 0.7327 V, whose midpoint is 0.710 V. Nothing was checked on the extracted core, whose Gm PMOS side moved in the layout (the BQ array). Reproduced here: the Gm's fall to the top (V1). Not run here: comp_mm at slow, and the extracted core's current at the top.
     - Either keep 15 mV more headroom at slow (the same C x dV product with dV about 5 % lower), or show that the row holds at VTH+ = 0.76 V (+4 sigma): there the extracted core's net current at the calibrated code and the codes beside it must stay positive and inside the model's residual.
     - comp_mm at slow (VTH+ mean and sigma with the bound stated); dc sweep of VINT to 0.76 V on the extracted core at slow, codes 28 to 31. Not run in this review.
     - open: the built design keeps the swing x 0.85 (not the x 0.72 reviewed here, which failed rel_error at fast), so VDD - VTH+ at +3 sigma is about 0.28 V (signoff/pending ramp-top-slow, three attempts)
   * - V3
     - medium
     - The smaller swing makes F3 worse. At ff, 70 C, 1.08 V the static VRST stays at 0.271 V and the Gm's NMOS output saturates only above about 0.345 V. With dV about 0.144 V (the fast figure) the ramp ends near 0.415 V, so 51 % of the ramp runs with the output sink in triode, against 36 % with dV 0.203 V. The gm-rout chord at fast (already -5.30 to -3.92 nS) and rel_error at fast (10.3 % against 12 %, the least margin of any corner) then get worse. Nothing was run at this crossing in this review. The figures are the change's and signoff/pending f3-vrst-fast.
     - A reset level with less corner spread (doc/notes/gm-fast-drift.md), or a lower need at the NMOS output, in the same change. Or at least the crossing measured and recorded.
     - conv at ff, 70 C, 1.08 V (100 uA, 1 mA: q_nc); the extracted core's current against VINT from VRST to VTH+ at that crossing, at the calibrated code and at +-50 mV input; model gout_ns and rel_error at fast over 30 samples. Not run in this review.
     - open: F3 is not mended (signoff/pending f3-vrst-fast); the crossing ff, 70 C, 1.08 V rerun in doc/crossings.md; rel_error at fast 10.46 %
   * - V4
     - medium
     - The boost breaks its own line of the level budget. Block bench figures of the change: boost 5.44 uA at tt, less the 0.2 uA static, for 80 ns every 3 us, is about 0.14 uA average against the plan's 0.1 uA; before the change it was 0.10 uA. The levels draw 0.347 uA against their 0.25 uA budget. signoff/pending level-current still quotes 0.306 uA, and the change states the increase as 0.03 uA in one place and 0.041 uA in another. The 3.5 uA row holds: conv at slow, 1 mA gave 2.12 uA, and the tt row was not run here.
     - Bring the boost back to 0.1 uA average (fewer units at the same time constant, for example less switch and route capacitance on VINT's side), or record the line as missed in pending with 0.347 / 0.14 uA and their run.
     - benches/block/run.sh integ (tt): iavg_ua, boost_ua; conv at tt, 1 mA: isupply_ua. Not run in this review.
     - recorded: signoff/pending level-current (0.330 uA at tt, the boost about 0.14 uA)
   * - V5
     - medium
     - The F12 attempts (1) and (3), each taken alone, cannot reach 0.25 nA. With tc_LSB brought to 0 the mismatch stays at the Gm's 2.1 to 3 %/10 C, so the worst fast sample (code 20, 13 LSB from code 33, 1.15 nA a step) still drifts 0.31 to 0.45 nA. At 3 %/10 C the 0.25 nA aim allows 7 LSB from mid-scale, an offset of 1.8 mV at the worst of 30 samples: a sigma of about 0.7 mV against the present 1.30 to 1.35 mV. So (1) and (3) are both needed, with (3) halving the offset. By the change's own figures (16 % and 12 % of an LSB from 1 % mirror mismatch and 1 mV offset), attempt (2) would put dac_lsb and dac_dnl out. The change itself (new VCP bias, swing x 0.716, so VTH+ drift weighs 1.4 times more) was not run through model drift_na or rel_error. Arithmetic checked; no simulation of part 2 in this review.
     - A drift budget per attempt in the order (1) + (3): tc_LSB target, offset sigma target and the stage's own drift, summed at the worst sample of each corner against 0.25 nA. Attempt (2) only with its mismatch rows sized first.
     - model drift_na and rel_error over 30 samples at every corner on the changed design (the extracted core of the changed layout). Not run in this review.
     - missed after three recorded attempts (doc/attempts/gm-drift-1..3.md; signoff/pending gm-drift)
   * - V6
     - medium
     - Dead time on the slower ramp. Measured on the changed design at slow: comparator delay 60.66 ns (56 ns before), reset width 80.76 ns, so the dead time is 141.4 ns against 150 ns, a margin of 8.6 ns. At tt the delay is 53.13 ns (49 ns before: +8 %, not the +18 % assumed), under the 60 ns target. With the reset widths of the last whole run (71 to 82 ns; conv at tt not rerun), the typical dead time is 124 to 134 ns against the plan's 120 ns. That target is missed, and pending does not list it. The fit's dead-time correction (F11) uses the datasheet's value for each corner, which is now stale. Run here: ``signoff sim signoff/tomeli.toml comp --corner slow --samples 0``, the same at tt, and ``conv --corner slow --samples 0 --at iload=1e-3`` (core extracted from the changed layout, the rest schematic). Not run: conv at tt, comp and conv at fast and at ff, 70 C, 1.08 V.
     - Measure the delay and reset width at every corner. Record the typical dead time in pending if it is over 120 ns, and update the datasheet's dead time for each corner that the fit uses.
     - comp and conv (reset_ns) at tt and fast, 1 mA; model err_pct with the corrected fit.
     - measured: t_dead_ns 103.5 to 117.1 ns at tt, up to 141.6 ns at slow, up to 121.9 ns at fast over 30 samples (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists); within the plan's 120 / 150 ns; the datasheet gives t_d per corner
   * - V7
     - low
     - VINT at opening at slow, 1 mA: 2.13 mV on the changed design (8.9 mV before), still over R2's 1 mV. The block bench gave +0.85 mV for the same corner, so it reads low at slow, as it did before (+2.69 mV against 8.9 mV). 100 uA was not run here. Run: conv at slow, 1 mA, as V6 (q 4.60 nC, code 29, isupply 2.12 uA).
     - Keep vopen-r2 in pending with the new figures. Judge the opening from conv, not from the block bench.
     - conv vopen_mv at 100 uA and 1 mA, every corner
     - open: conv vopen_mv at slow +3.87 / +2.76 mV at 100 uA / 1 mA (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists; signoff/pending vopen-r2)
   * - V8
     - low
     - R6 at fast with the smaller swing: comp_release 87.6 to 132.9 mV (at least 40) and comp_hyst 29.6 to 42.1 mV, over 30 samples (``signoff sim signoff/tomeli.toml comp_mm --corner fast --samples 30 -j 1``, schematic). Before the change it was 148 mV or more, so the row holds with less margin. The VTH+ sigma is now 4.9 % of dV at slow (4.1 % before), and VREF's filter is 1.04 us (1.45 us before, R x 0.716). ff at 70 C with 1.08 V was not run.
     - none beyond the record; the crossing in the crossings record
     - comp_mm at every corner; make crossings
     - met with less margin: comp_release 115.2 mV or more, comp_hyst 26.0 to 42.1 mV (``signoff run signoff/tomeli.toml`` on commit 2650f06 with this change's netlists)
   * - V9
     - low
     - Figures and comments of the change. The capacitor grows by 2 x (30.5² - 25.8²) = 529 um2, not 780. The netlist comments still give the old values: XP0 "L=4u", XRR "2.96 Mohm", XLB "74 level units", XPB "3.75 uA", XC1 "1.0 pF plate ... 2.0 pF". The plan's tomeli_integ line (dV about 0.30 V) now reads 0.21 V at tt and needs its reason. The dV spread (+32 / -32 % over corners, q-spread) is unchanged. gm-rout stays missed: about 1.6 nS at slow against 1 nS.
     - Mend the comments and the figure; change the plan's dV line with its reason; update pending gm-rout and q-spread.
     - reading spice/tomeli_integ.sp; pending
     - mended in spice/tomeli_integ.sp and doc/design.md (tomeli_integ, the swing's reason); pending gm-rout and q-spread updated

   * - O1
     - medium
     - Planted +4.5 mV at fast: LSB a flat share of IGM, Gm falls 3 %/10 C; held-fit error 12.99 %.
     - XRG (rppd) lifts MA's gate; the LSB falls with temperature.
     - row rel_error_offset (model)
     - met: 10.37 % at fast
V1 to V9 come from a review of the change before it was built, worked on its first variant (the
swing x 0.72 with 2.79 pF); the built design keeps the swing x 0.85 with 2.35 pF (doc/attempts/
ramp-top-slow-2.md says why), and each status gives the built design's figure.

What was not run: mismatch on the whole-circuit transients (their rows run at the nominal
sample; the model carries mismatch into the residual and the error). The rows' figures are those of the last
``signoff run`` quoted in README.md; block figures name their runs in doc/design.md and
doc/crossings.md.

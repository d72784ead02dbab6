# Error model

The model (model/tomeli.py) judges what no transient in CI can hold: the calibration's residual
over corners and mismatch, and the relative error after a two-point fit held for 10 C. Its
parameters come from block simulations that the bench itself runs on the transistors (the core
extracted from the drawn layout) at the corner and mismatch sample that signoff gives it. No
result is shared between runs or benches.

## The bench (model/bench.py, command bench `model`)

Five ngspice decks share one fixture (benches/model/fixture.inc: the front end's bias, integrator
and comparator wired as in tomeli_afe, the DAC code through kit inverters, an ammeter `vsn` at
the core's output, a holding source on VINT). The extracted core (core.inc) comes after the
fixture, or in the levels deck only a kit NMOS diode on IGM (igmload.inc). ngspice draws mismatch
in netlist order, so the fixture's blocks draw the same devices in every deck of a sample; the
bench checks this (VREF of the levels and transient decks must agree to 10 uV, where one sample
differs from another by about 10 mV) and fails otherwise.

| deck | circuit | what it gives |
|---|---|---|
| levels.ctl, ramp.ctl | fixture, no core | VREF, static VRST (6 us after HOLD falls), the held level (HOLD high, VINT free), leakage into VINT, the capacitance of the fixture on VINT (from the current of a 20 mV/us ramp), VTH+ and VTH- against VREF on that ramp; VREF, static VRST and VTH+ at each shifted temperature |
| dac.ctl | fixture and core, code from a swept index (codes.inc) | the zero-input current into VINT at mid-ramp with SHORT high at codes 0, 32 and 63 (one dc sweep of the code); the core's output conductance and capacitance at code 32 (ac on its ammeter) |
| search.ctl | fixture and core, code from a swept index | the zero-input current with SHORT high at each code the searches need, VINT swept from the held level to VTH+ in steps of a twelfth of that span, one of them at mid-ramp (a nested dc sweep: VINT inner, code outer) |
| dynamics.ctl | fixture and core at the calibrated code | the Gm curve (0 to 55 mV in 1.25 mV steps) and the output conductance over the ramp at T and at the shifted temperatures; the core's output capacitance; the output current noise from .noise |
| transient.ctl | fixture and the extracted core at the calibrated code, kit inverters on D0..D5 | at 1 mA: comparator delay from the ramp's VTH+ to RST, reset width, VINT at switch opening after a quiet reset and in steady conversion, the period; ngspice's autostop ends the run once RST has fallen after the second reset |

Each deck is written by model/bench.py: the corner's header and cells from signoff, the kit's
standard cells, `.param` lines (the code b0..b5) or the index's code list (a `pwl` of the index
in a B-source), the fixture, the parts, a `.control` block that sets the run's shell variables
(vdd, levels, the temperature list, the sweep's levels, the transient's start level and length),
then the control file. The files are plain ngspice: each step is labelled in it.

Planted input offset (row rel_error_offset): with SIGNOFF_VOS set (volts), every deck includes a
copy of the cells (cells_vos.spice in the run's folder) in which the eight GP-side gates of the
Gm's input and triode pairs (XMP1-4, XKP1-4: net xgm_gp in the extracted tomeli_core, GP in
tomeli_gm's schematic) sit on a new node that a voltage source inside the same subcircuit holds
vos above GP. The offset is in series with one side of the pair, so the inputs shorted
(calibration) and metering see it alike, as they see a die's own offset; positive vos raises the
current into VINT and the search ends on a higher code. The code's share of the residual's drift
over 10 C grows with the offset as far as the DAC's LSB and Gm part over temperature
(doc/design.md, tomeli_core); the row judges +-4.5 mV, past the offsets of the 30 mismatch
samples (core_ioff in the README's run). A count of other than eight gates, a missing netlist or a value that is not a finite number
fails the run; without the variable the decks are unchanged. The run then also prints vos_mv.
Tests: tests/model/test_offset.py on tests/cases/vos_*.spice.

The dc decks run with HOLD high: the comparator's latch is cleared, so no dc point falls inside
its hysteresis (the core does not see HOLD; its currents agree with HOLD low within 1.3 pA at
tt), and with itl2 = 20, which sends a code's step to gmin stepping sooner (40 % less time than
ngspice's 50, within 1 pA). A code step in a dc sweep costs about as much as an operating point
from nothing (about 1.5 s on the extracted core), a step of VINT a tenth of that.

The comparator's latch and timer have a metastable dc solution with HOLD low (found in sample 1
at tt: q at 0.84 V, RST at 0.88 V, 1.6 uA through the reset switch), so every reading that needs
the comparator released comes from a transient that starts with HOLD high; the dc analyses read
only the core's own ammeter. See doc/notes/model-latch-dc.md.

When every homotopy of an operating point fails, ngspice keeps the state of a short
pseudo-transient ("Transient op"), which is no dc solution. A log that holds that note is no
record (model/records.py); the bench runs that deck once more with reltol 1e-3 for all of its
analyses and counts such decks in the figure op_relaxed (the agree bench counts its own deck as
well). A second fallback fails the run. See doc/notes/model-transient-op.md.

## Equations (model/tomeli.py)

Net current into VINT with the load current I_L on the 50 ohm shunt (Vin = 50 ohm x I_L):

    I(Vin, V) = I_curve(Vin) + g (V - Vmid)

where I_curve is the Gm curve at mid-ramp (offset, DAC and leakage included) and g the output
conductance over the ramp (-2 to -3 nS: the current falls as VINT rises).

Ramp from the opening level Vo to VTH+ on C (g not zero):

    t_ramp = (C / g) ln( I(Vin, VTH+) / I(Vin, Vo) )

One conversion, and the pulse rate:

    T = t_ramp + t_d + t_rw,    f = 1 / T

- C: the fixture's capacitance on VINT plus the core's output capacitance at the calibrated code
  (70 to 85 fF; the DAC's drain capacitance follows the code).
- Vo = VRST + vopen(I_L): between the value after a quiet reset and the value in steady
  conversion at 1 mA, in proportion to the load (the level's dip after a reset recovers in about
  3 us, doc/notes/conv-static-vrst.md).
- t_d: the comparator delay measured at 1 mA, grown as slope^-1/2 at slower ramps (an
  overdrive-limited delay, as design review R7 assumes); t_rw: the reset width.

Charge per pulse Q = I_L / f; at a load much larger than the residual, Q -> C dV / (Gm R).

Calibration, as tomeli_cal does it (doc/tomeli_cal.md): for bit 5 down to 0, set the bit and keep
it if VINT, starting at the held level, reaches VTH+ within 66 / 32768 s (at least one pulse), on
that trial code's own measured current:

    keep bit  <=>  t = integral from V_hold to VTH+ of C dV / I_code(V)  <=  2.014 ms

with I_code(V) the zero-input current measured at the code along the ramp (search.ctl), linear
between its levels, plus leakage. A code whose current is not positive somewhere under VTH+
never fires (VINT stalls where it crosses zero). Then one code back; ERR if the search ends at 0
or 63. The codes to measure are chosen first from a straight line through codes 0, 32 and 63 at
mid-ramp and one conductance (the guess's trial codes and end codes for the three searches below);
a code that a search then needs and that was not measured is measured in a further deck
(search_decks counts the decks). The row's residual is the measured current at the search's code
at mid-ramp, with leakage.

Each sample is also searched with its offset moved half an LSB either way: a constant current
of +-LSB/2 (LSB = (I(0) - I(63)) / 63) added to every code's ramp, as an input offset of
+-LSB / (2 Gm) gives. residual_halflsb_na is the residual of the three searches that sits nearest
to (or furthest outside) the 0.5 to 4 nA band; halflsb_shift its shift (-1, 0, +1), halflsb_code
its code, and halflsb_vos_mv its position as an input offset: (I(32) + shift) / Gm, the sample's
current at code 32 and mid-ramp over its Gm. A recorded calibration (make calrecord) plants vos
on the nominal sample, whose own halflsb_vos_mv at shift 0 (the nominal run) is to be taken off.

Two-point fit just after calibration, at temperature T: counts N = f x 1 s at 50 uA and 1 mA,
each corrected for the dead time t_d that every period loses to the comparator's delay and the
reset (the fit code's correction, design review F11):

    N_c = N / (1 - (N / 1 s) t_d),    t_d = t_delay(1 mA) + t_reset  (this corner and sample)
    I_est = a N_c + b   through (N_c,50u, 50 uA) and (N_c,1m, 1 mA).

Error at T' = T +- 10 C (stepped inward at the range's ends: 0 -> 10 C, 70 -> 60 C, both ways at
27 C), at each load from 10 uA to 1 mA, the count corrected in the same way:

    e(I_L) = (I_est(N_c(f_T'(I_L) x 1 s)) - I_L) / I_L  +-  (3 sigma_noise / (Gm Vin) + a / I_L)

the spread taken on the systematic part's side: three sigma of the 1 s average of the output
current noise, and one count. f_T' takes the Gm curve, output conductance, VREF, static VRST and
VTH+ at T'; the opening level's offset above VRST, the delay and the reset width are held at their
values at T (not simulated at T'). The delay grows at low load (slope^-1/2), so t_d at 1 mA
corrects the low loads only in part. The uncorrected fit (t_d = 0) is evaluated beside it.

err_pct is the largest |e| from 50 uA to 1 mA over the shifted temperatures (row rel_error),
err10_pct from 10 uA (stretch row rel_error_10u), both of the corrected fit; err_raw_pct and
err10_raw_pct are the same of the uncorrected fit. drift_na is the zero-input current's change
over 10 C of the largest magnitude, with its sign (bench.pick: each figure's worst over the
shifted temperatures on its own).

## Noise: an estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise
figure is an estimate from .noise on the core's output current (VINT held at mid-ramp, zero
load, the calibrated code), taken as the noise of the integrated current over the 1 s count
window:

    sigma^2 = integral from 1 mHz of S_i(f) |sinc(pi f 1 s)|^2 df

The spectrum is flicker-dominated (about 34 pA/sqrt(Hz) at 1 Hz, 0.5 pA/sqrt(Hz) white): sigma
is about 85 pA, three sigma 2.5 % of the signal at 50 uA and 12 % at 10 uA. Wander slower than
1 mHz (about 17 minutes) is counted as drift, not noise. The noise of the reset, the comparator and
the levels (which act only at reset) is not included. Every figure that carries noise says so.

## Figures printed

code, cal_err (1 when any of the three searches ended at 0 or 63), residual_na (row residual),
residual_halflsb_na, halflsb_shift, halflsb_code, halflsb_vos_mv, residual_lo_na and code_lo,
residual_hi_na and code_hi (the searches at -LSB/2 and +LSB/2), search_decks, search_codes,
residual_meter_na (zero-input current in metering mode), lsb_na, thr_na (the window's threshold
for a straight ramp, for comparison), err_pct (row rel_error), err10_pct (stretch),
err_signed_pct, err_raw_pct, err10_raw_pct, t_dead_ns, err_<load>u_pct, q_<load>u_nc, reach_mv
(the DAC's span from code 32 to either end, in input offset), drift_na (zero-input current's
change over 10 C at the calibrated code, metering mode), noise_pct (3 sigma at 50 uA, estimate),
noise_sigma_pa, gm_us, cint_pf, ccore_pf, swing_mv, gout_ns, leak_pa, delay_ns, reset_ns,
vopen_mv, f100u_hz, q100u_nc, q1m_nc, period_1m_dev_pct (the model's period at 1 mA against the
transient of the extracted core's own: the model's equations against transistors), op_relaxed.

## Tests

tests/model/test_model.py (make test): the search on measured-style ramps of an ideal DAC with
offsets of both signs (known codes), the threshold at +-0.25 nA, ERR at both ends, a code whose
current crosses zero under VTH+ (never fires), a code over the straight-ramp threshold at
mid-ramp that takes longer than the window, a missing code (raises MissingCode); the guess
through codes 0, 32 and 63; ramp times on a measured curve against the closed form, with a zero
crossing, and on short, uneven or decreasing curves (fail); the period; a known line, a linear
converter with no error, an offset change read with the right sign, the worst error picked in
both orders; the dead-time correction (a rate curve with a known 120 ns dead time fitted exactly,
the uncorrected fit off at 10 uA, a negative, missing, garbled, infinite or too large dead time
fails); bench.pick's worst-of-temperatures and drift picks on unequal values in both orders, each
figure apart; the residual band's margin; white noise of a 1 s and a 4 s window; the
temperatures stepped inward; and missing, garbled, non-finite and doubled figures and tables,
which must fail. tests/cases/agree_*.sp test benches/model/period.ctl (agree's period) on known
pulse trains, and that fewer than four pulses fail.

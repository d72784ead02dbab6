# Error model

The model (model/tomeli.py) judges what no transient in CI can hold: the calibration's residual
over corners and mismatch, and the relative error after a two-point fit held for 10 C. Its
parameters come from block simulations that the bench itself runs on the transistors (the core
extracted from the drawn layout) at the corner and mismatch sample that signoff gives it. No
result is shared between runs or benches.

## The bench (model/bench.py, command bench `model`)

Four ngspice decks share one fixture (benches/model/fixture.inc: the front end's bias, integrator
and comparator wired as in tomeli_afe, an ammeter `vsn` at the core's output, a holding source on
VINT). The core (core.inc) or a stand-in for its output (standin.inc) comes after the fixture.
ngspice draws mismatch in netlist order, so the fixture's blocks draw the same devices in every
deck of a sample; the bench checks this (VREF of the levels and transient decks must agree to
10 uV, where one sample differs from another by about 10 mV) and fails otherwise.

| deck | circuit | what it gives |
|---|---|---|
| levels.ctl | fixture, no core | VREF, static VRST (6 us after HOLD falls), leakage into VINT, the capacitance of the fixture on VINT (from the current of a 20 mV/us ramp), VTH+ and VTH- against VREF on that ramp |
| dac.ctl | fixture and core | the zero-input current into VINT at mid-ramp with SHORT high at codes 0, 1, 2, 4, 8, 16, 32 and 63; the core's output conductance and capacitance (ac on its ammeter) |
| dynamics.ctl | fixture and core at the calibrated code | the zero-input current with SHORT high, the Gm curve (0 to 55 mV in 1.25 mV steps) and the output conductance over the ramp at T and at the shifted temperatures; the core's output capacitance; the output current noise from .noise |
| transient.ctl, ramp.ctl | fixture and the core's stand-in | at 1 mA: comparator delay from the ramp's VTH+ to RST, reset width, VINT at switch opening after a quiet reset and in steady conversion; VREF, static VRST and VTH+ at each shifted temperature |

Each deck is written by model/bench.py: the corner's header and cells from signoff, the kit's
standard cells, `.param` lines (the code b0..b5; the stand-in's igm, gout, vmid, cgm), the
fixture, the parts, a `.control` block that sets the run's shell variables (vdd, levels, the
temperature list, the transient's start level and length), then the control file. The files
are plain ngspice: each step is labelled in it.

The stand-in is the core's measured output at 1 mA as a current with its output conductance and
capacitance (I = I(1 mA) + g (VINT - Vmid), C = the core's), and a kit diode on IGM. A transient
of the extracted core costs about 16 ms a time step, the stand-in 2 ms; the agree bench
checks the result on the whole front end.

The comparator's latch and timer have a metastable dc solution with HOLD low (found in sample 1
at tt: q at 0.84 V, RST at 0.88 V, 1.6 uA through the reset switch), so every reading that needs
the comparator released comes from a transient that starts with HOLD high; the dc analyses read
only the core's own ammeter. See doc/notes/model-latch-dc.md.

When every homotopy of an operating point fails, ngspice keeps the state of a short
pseudo-transient ("Transient op"), which is no dc solution. A log that holds that note is no
record (model/records.py); the bench runs that deck once more with reltol 1e-3 for all of its
analyses and counts such decks in the figure op_relaxed. A second fallback fails the run. See
doc/notes/model-transient-op.md.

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
it if VINT, starting at the held level, reaches VTH+ within 66 / 32768 s (at least one pulse):

    keep bit  <=>  t_ramp(VRST -> VTH+, I_res(code)) <= 2.014 ms

with I_res(code) = I(0) - sum over set bits of (I(0) - I(bit)) + leakage (superposition of the
single-bit currents). Then one code back; ERR if the search ends at 0 or 63. The row's residual
is the current measured at that code (SHORT high, mid-ramp, with leakage); the superposition's
value is printed beside it (residual_sum_na).

Two-point fit just after calibration, at temperature T: counts N = f x 1 s at 50 uA and 1 mA, and

    I_est = a N + b   through (N_50u, 50 uA) and (N_1m, 1 mA).

Error at T' = T +- 10 C (stepped inward at the range's ends: 0 -> 10 C, 70 -> 60 C, both ways at
27 C), at each load from 10 uA to 1 mA:

    e(I_L) = (I_est(f_T'(I_L) x 1 s) - I_L) / I_L  +-  (3 sigma_noise / (Gm Vin) + a / I_L)

the spread taken on the systematic part's side: three sigma of the 1 s average of the output
current noise, and one count. f_T' takes the Gm curve, output conductance, VREF, static VRST and
VTH+ at T'; the opening level's offset above VRST, the delay and the reset width are held at their
values at T (not simulated at T').

err_pct is the largest |e| from 50 uA to 1 mA over the shifted temperatures (row rel_error),
err10_pct from 10 uA (stretch row rel_error_10u).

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

code, cal_err, residual_na (row residual), residual_sum_na, residual_meter_na (zero-input current
in metering mode), dac_sup_err_na (code 63 measured against the sum of its bits), thr_na,
err_pct (row rel_error), err10_pct (stretch), err_signed_pct, err_<load>u_pct, q_<load>u_nc,
reach_mv (the DAC's span from code 32 to either end, in input offset), drift_na (zero-input
current's change over 10 C at the calibrated code, metering mode), noise_pct (3 sigma at 50 uA,
estimate), noise_sigma_pa, gm_us, cint_pf, ccore_pf, swing_mv, gout_ns, leak_pa, delay_ns,
reset_ns, vopen_mv, f100u_hz, q100u_nc, q1m_nc, period_1m_dev_pct (the model's period at 1 mA
against the stand-in transient's own: a check of the equations on the same parameters).

## Tests

tests/model/test_model.py (make test): the search on an ideal DAC with offsets of both signs
(known codes and residuals), the threshold at +-0.25 nA, ERR at both ends; ramp times with and
without output conductance; the period; a known line, a linear converter with no error, an
offset change read with the right sign, the worst error picked in both orders; white noise of a
1 s and a 4 s window; the temperatures stepped inward; and missing, garbled, non-finite and
doubled figures and tables, which must fail.

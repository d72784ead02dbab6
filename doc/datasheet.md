# Tomeli: charge-metering macro, IHP SG13G2 — datasheet

Tomeli counts the charge that a load draws from the supply. It senses the drop across an
external 50 ohm high-side shunt and gives one pulse on PULSE for every 3 nC (nominal) that flows
through it, from 10 uA to 1 mA, so that the SoC's counter reads charge directly: count the pulses
over a window, and the two-point calibration below turns the count into current. It draws about
2.3 uA, runs from 1.08 to 1.32 V and 0 to 70 C, and cancels its own input offset at every
power-up (about 14 ms with the inputs shorted). Bias current (100 nA) and clock (32.768 kHz) come
from the SoC.

Every figure below names the run that made it and whether it comes from the **transistors**
(the bias tree, integrator and comparator as schematics with estimated wire loads, the drawn
transconductor core as its **extracted** layout, C only), the **model** (doc/model.md: Python
equations on parameters that the same run simulates on those transistors) or **RTL** (Icarus).
"Corners" are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C,
passives bcs); "30 samples" means 30 fixed-seed mismatch samples at each corner.

## Block diagram

    VDD ──┬──────── R shunt 50 ohm (external) ────────┬── load 10 uA .. 1 mA
          INP                                          INN
    ┌─────┴──────────────────── tomeli ──────────────────┴────────────────────┐
    │  tomeli_core (drawn): input switches (SHORT) ─► Gm 4 uS, +-50 mV linear   │
    │                        trim DAC: 32-unit source, 0..63 unit sinks (D)     │
    │        │ net current into VINT                                            │
    │        ▼                                                                  │
    │  tomeli_integ: 2.35 pF, reset switch, VRST ◄── RST ── tomeli_comp: VTH+/-,│
    │                                                      reset timer ─► PULSE │
    │  tomeli_bias: IBIAS ─► 50 nA copies to Gm, levels, comparator             │◄── IBIAS
    │  tomeli_cal (logic): CLK, RST_N, PULSE ─► SHORT, HOLD, D[5:0], DONE, ERR  │◄── CLK, RST_N
    │                      PULSE AND DONE ─► PULSE_OUT ─────────────────────────┼─► PULSE
    │                                                               DONE, ERR ──┼─►
    └───────────────────────────────────────────────────────────────────────────┘

The transconductor turns Vin = R_shunt x I_load into a current that charges the 2.35 pF
integrator from VRST; at VTH+ (about 250 mV higher at typical) the comparator fires, the reset
switch empties the capacitor in about 75 ns and one pulse leaves on PULSE, once calibration is
done. Charge per pulse: Q = C dV / (Gm R_shunt) = 2.35 pF x 0.252 V / (4 uS x 50 ohm) = 3.0 nC
(the core's output capacitance adds about 0.16 pF).

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply; also the shunt's high side |
| VSS | supply | 0 | ground |
| INP | in, analog | VDD - 0 .. 50 mV | shunt, supply side (connect at the shunt's pad) |
| INN | in, analog | VDD - 0 .. 55 mV | shunt, load side |
| IBIAS | in, current | 100 nA into the pin | bias; every internal current is a copy of it |
| CLK | in | CMOS, VDD | 32.768 kHz; used only during calibration |
| RST_N | in | CMOS, VDD | active low, asynchronous; rising edge starts the calibration |
| PULSE | out | CMOS, VDD | one pulse per charge quantum, as wide as the reset (the row "reset (pulse) width" below); gated by DONE, so low through the whole calibration |
| DONE | out | CMOS, VDD | high once calibration has finished; metering from then on |
| ERR | out | CMOS, VDD | high with DONE when the offset was beyond the DAC's reach |

Inside the macro: SHORT, HOLD and D[5:0] run from tomeli_cal to the front end.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| load current through the shunt | 10 | | 1000 | uA |
| shunt (external) | | 50 | | ohm |
| IBIAS | | 100 | | nA |
| CLK | | 32.768 | | kHz |

## Electrical characteristics

Runs: **S** = `signoff run signoff/tomeli.toml` (the run that CI makes; per-bench folders in
build/signoff/tomeli/spec/); **C** = `signoff run signoff/core.toml`; **L** = `benches/logic/run.sh`;
**F** = `flow/run.sh`; all on the netlists of commit 596b56e (S and C in CI's run of it). X: the core extracted, the rest of
the front end schematic. Where a row lists three values they are tt / slow / fast.

| parameter | conditions | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|---|
| charge per pulse | 100 uA, calibrated code | 1.98 (fast) | 2.87 | 3.97 (slow) | nC | S conv, transistors (X) |
| charge per pulse | 1 mA, calibrated code | 2.24 (fast) | 3.28 | 4.61 (slow) | nC | S conv, transistors (X) |
| charge per pulse | 10 uA, calibrated code (signal 2 nA, residual 1.5 to 2.5 nA) | 1.16 (fast) | 1.50 | 1.97 (slow) | nC | conv at each corner (X), row conv_10u |
| charge per pulse, spread over 30 samples | 100 uA / 1 mA, all corners | 1.76 / 2.04 | | 4.63 / 5.10 | nC | S model |
| pulse rate | 10 uA / 100 uA / 1 mA | | 6.66 / 34.8 / 305 | | kHz | S conv, transistors (X) |
| relative error after the dead-time-corrected two-point fit, held 10 C, 50 uA to 1 mA | worst of 30 samples: tt / slow / fast | | 5.60 / 5.78 / 8.54 | 12 (row) | % | S model (noise estimated) |
| the same, uncorrected fit | worst of 30 samples: tt / slow / fast | | 5.70 / 5.86 / 8.80 | | % | S model |
| the same, a die with an input offset of -4.5 / +4.5 mV | nominal sample, offset planted at the input pair: tt / slow / fast | | 6.69 / 6.15, 6.87 / 5.78, 5.51 / 10.37 | 12 (row rel_error_offset) | % | S model |
| relative error, 10 uA to 1 mA | 30 samples, all corners | 13.2 | | **42.2** | % | S model (stretch row 25 %, missed) |
| zero-input residual after calibration | 30 samples: tt / slow / fast | 1.36 (tt) | | 2.80 / 2.57 / 2.49 | nA | S model (row 0.5 to 4) |
| the same, worst of the offset and +-half an LSB | 30 samples: tt / slow / fast | 1.36 (tt) | | 2.81 / 2.80 / 2.81 | nA | S model (row 0.5 to 4) |
| offset-current drift over 10 C | 30 samples, at the calibrated code | -0.28 (tt) | | **0.62** (fast) | nA | S model (plan 0.25, missed) |
| input noise of the 1 s count, 3 sigma | at 50 uA (2.5 mV) | 2.44 | 2.55 | 2.77 | % | S model, estimate from .noise |
| transconductance | small signal, calibrated code | 3.48 | 3.96 | 4.13 | uS | S model, 90 samples |
| Gm at 50 mV against small signal | | -1.23 | -0.95 | -0.53 | % | S gm, extracted (row +-10 %) |
| supply current | tt, 1 mA, calibration idle | | 2.35 | 3.5 (row) | uA | S conv, transistors (X) |
| comparator delay | 1 mA ramp | 48.3 (fast) | 51.0 | 58.1 (slow) | ns | S comp (X) |
| reset (pulse) width | 1 mA | 66.8 | 74 | 102.2 | ns | S conv (71 to 82 ns at the corners) and model transient (samples, X) |
| dead time t_d (delay plus reset) | 1 mA, 30 samples | 103.4 | 110.2 | 141.2 (slow) | ns | S model transient (X) |
| first pulse after calibration ends | 100 uA, from HOLD falling | 26.4 | 34.9 | 46.3 | us | S startup, transistors (X) |
| offset the calibration cancels (reach) | 30 samples | **7.74** (slow) | 8.69 | | mV | S model (plan 8 mV; 9 of the 30 slow samples under it) |
| model against the transistors | pulse rate at 100 uA: tt / slow / fast | | -1.80 / -2.49 / -2.70 | +-5 (row) | % | S agree |
| calibration time | RST_N rising to DONE | 13.86 | | 13.89 | ms | L, RTL |
| PULSE pin before DONE | every logic bench case, +-5 and +-8 mV among them | | 0 edges | 0 | | L, RTL |
| logic size | after routing, fillers aside | | 140 cells | 300 cells | | F |
| logic leakage | asleep, typical Liberty | | 16.6 (synthesised), 20.9 (routed) | 20 (plan) | nA | `benches/logic/leakage.sh`, estimate from the kit's tables |
| logic timing | slack at slow / fast, 5 % derate | setup 6,103 ns, hold 0.43 / 0.15 ns | | | | F, routed, extracted |
| core area | tomeli_core as drawn | | 14,329 (75.2 x 190.5 um) | | um2 | C (goal 10,000, missed) |

Bold figures miss their row or the plan's target (signoff/pending lists each with its cause): the
stretch row from 10 uA, where the signal is 2 nA and the noise estimate and the residual's drift
dominate; the drift itself (gm-drift); the reach at slow (dac-reach-slow). The charge per pulse
spreads about -34 % / +54 % over the corners, mostly from the swing's resistor in rhigh
(chosen for its temperature coefficient, doc/attempts/rel_error-6.md); the two-point fit takes
it out.

## Calibration

While RST_N is low, SHORT and HOLD are high: the transconductor's inputs are shorted and the
integrator is held at VRST; the PULSE pin is low until DONE. After RST_N rises:

| time after RST_N rises | event |
|---|---|
| 0 to 1.0 ms | pre-hold: bias tree and DAC settle (32 CLK cycles) |
| 1.0 ms + k x 2.14 ms | trial k (bit 5 - k, k = 0..5): code set, 2 cycles of HOLD, 66-cycle window (2.014 ms) counting PULSE; the bit stays if at least one pulse came |
| 13.86 to 13.89 ms | the code steps one back (a positive residual of 1 to 4 nA remains); SHORT and HOLD fall, DONE rises; ERR rises with it if the search ended at code 0 or 63 |

After DONE the logic is still (no register toggles) until the next RST_N. The calibration holds
for a temperature change of 10 C (the rel_error figures above, on the 30 samples and on a die
with an input offset of +-4.5 mV, at most 10.37 % at fast): re-run it (pulse RST_N) when the
die has moved further. PULSE edges that HOLD might cause are never counted (doc/tomeli_cal.md,
case 1), and none of the search's own pulses reaches the pin, which tomeli_cal gates by DONE.

## Using the count

Count PULSE over a window T (1 s in the figures above), once at a known load of about 50 uA and
once at about 1 mA, just after calibration. Each period loses a dead time t_d to the comparator's
delay and the reset, so first correct each count's rate f = N / T for it,

    f_c = f / (1 - f t_d)

and fit I = a f_c + b through the two points; a reading is then I = a f_c + b with the same
correction. The offset b carries the residual (about 2 nA, a few percent at 50 uA). t_d from the
model bench's transient on the transistors (delay plus reset width at 1 mA, extracted core,
`signoff run signoff/tomeli.toml`, t_dead_ns, 30 samples a corner; the nominal sample from the
agree bench's run of the same deck without mismatch):

| corner | t_d least | t_d nominal sample | t_d greatest |
|---|---|---|---|
| tt (1.2 V, 27 C) | 103.4 ns | 110.2 ns | 116.9 ns |
| slow (ss, 1.08 V, 0 C) | 103.7 ns | 118.0 ns | 141.2 ns |
| fast (ff, 1.32 V, 70 C) | 110.5 ns | 116.2 ns | 121.9 ns |

Use 110 ns where the corner is not known; the fit's two points take most of an error in t_d
(the relative error rows are computed with each sample's own t_d). Below 50 uA the estimated
flicker noise of the transconductor and the residual's drift dominate the error (relative error
figure above).

## Curves

All from run S (doc/plots.py, `make plots`, reading build/signoff/tomeli):

![charge per pulse against load](q_per_pulse.png)

Charge per pulse against load: the model at each corner over 30 samples (band: the samples'
range, line: median) and the transistor runs of the conv bench (points, extracted core).

![relative error against load](rel_error.png)

Relative error after the two-point fit at 50 uA and 1 mA, held for a 10 C step, each of the 30
samples at each corner (model; noise as the 3 sigma estimate from .noise).

![Gm curve](gm_curve.png)

The transconductor at the calibrated code, tt, 17 / 27 / 37 C: output current less its zero-input
value, and the large-signal Gm against the small-signal one (model bench's dc run on the
extracted core).

![conversion](conversion.png)

Conversion at 100 uA, tt: VINT ramps from VRST to VTH+, RST resets it, PULSE goes to the SoC
(agree bench: the whole front end on transistors, extracted core).

![tomeli_core layout](tomeli_core.png)

The drawn transconductor core (`make png`): the trim DAC array below, the Gm and input switches
above; 75.2 x 190.5 um.

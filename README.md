# Tomeli: charge-metering macro on IHP SG13G2

Tomeli is an analog, mixed-signal IP for a battery-powered radio SoC: it turns the drop across an
external 50 ohm high-side shunt into one output pulse per 3 nC of load charge, for loads of 10 uA
to 1 mA, on 1.08 to 1.32 V and 0 to 70 C, drawing under 3.5 uA, and cancels its own offset at
power-up. It is built from the kit's 1.2 V sg13_lv devices, cap_cmim and rhigh; circuits are
hand-written SPICE subcircuits (spice/), benches are plain ngspice decks (benches/), and the
transconductor core is drawn by a klayout.db script (layout/).

State: every block is built. The analog front end is transistors, with the transconductor core
(input switches, Gm and trim DAC) drawn, clean in DRC and LVS and simulated from its extraction;
the calibration logic tomeli_cal is synthesisable SystemVerilog with a self-checking bench, a
reset test and the kit's stock OpenROAD flow; a Python error model (doc/model.md) takes its
parameters from transistor runs at each corner and mismatch sample and judges the residual and
relative-error rows; doc/datasheet.md is the user's guide. Every row of the specification is
met but its two stretch rows, on the mismatch samples and on a die with a planted input offset of
+-4.5 mV (row rel_error_offset); of the project's own rows, two bias-copy rows are missed after
three recorded attempts, and dac_dnl_worst reads one slow sample from an operating point of
ngspice that is no dc solution (listed with 'tool:'); the plan's own targets not yet met are in signoff/pending.

## Block diagram

    VDD ──┬─────────────── R shunt 50 ohm (external) ──────┬── load 10 uA .. 1 mA
          INP                                               INN
           │                                                 │
    ┌──────▼───────────── tomeli_core (drawn) ───────────────▼──────────┐
    │ tomeli_inswitch (PMOS, SHORT) ─► tomeli_gm: followers, NMOS pair   │
    │   with Krummenacher triode pair, PMOS loads, cascoded K=5 mirrors  │──► VINT
    │ tomeli_dac: 32-unit source, 0..63 unit sinks (D0..D5), LSB from IGM│──► VINT
    └───────────────▲───────────────────────────────────────────────────┘
                    │ IGM 50 nA                                  VINT │
    IBIAS 100 nA ─► tomeli_bias ─ ILVL 50 nA ─► tomeli_integ: 2.35 pF cap_cmim, reset switch,
                    │                             VRST level boosted while RST, VREF branch
                    └ ICMP 50 nA ─► tomeli_comp ◄─ VINT, VREF
                                    hysteresis, minimum reset width, RST = fired OR HOLD ─► integ
                                    PULSE = fired AND NOT HOLD ─► tomeli_cal
    tomeli_cal (rtl/, logic): CLK 32.768 kHz, RST_N, PULSE ─► SHORT, HOLD, D[5:0], DONE, ERR,
                              PULSE_OUT = PULSE AND DONE ─► the macro's PULSE pin (SoC counter)

tomeli_afe (spice/tomeli_afe.sp) holds the analog blocks with the ports VDD VSS INP INN IBIAS
SHORT HOLD D0..D5 PULSE; tomeli_cal drives SHORT, HOLD and D, reads PULSE, and passes it to
the macro's pin only once DONE.

## Results

From `signoff run signoff/tomeli.toml` and `signoff run signoff/core.toml` in CI's run (.ci/run
on a fresh clone of commit 596b56e, green: both end SIGNOFF OPEN, every open item listed in
signoff/pending), at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, res and cap wcs) and
fast (ff, 1.32 V, 70 C, res and cap bcs); the model's figures also came from an earlier run of the
same netlists. Mismatch rows: 30 fixed-seed samples at each corner. Views, as each
row's runs hold them: **X** = the transconductor core (switches, Gm, DAC) from its extracted
layout (C only) with the bias tree, integrator, comparator and kit inverters from their
schematics; **S** = schematic only; **M** = the error model (doc/model.md) on parameters that the
same run simulates on X; **R** = RTL; **F** = the routed gates of the stock flow. signoff's own
table labels every row "schematic", after its least-extracted cell.

| row (limit) | bench | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|
| gm_linearity: Gm at 50 mV against 0 (+-10 %) | gm | -0.95 % | -1.23 % | -0.53 % | X | met |
| conv_tt: charge per pulse at typical (2.4 to 3.6 nC) | conv | 2.87 nC at 100 uA, 3.28 nC at 1 mA | | | X | met |
| q_per_pulse: charge per pulse (1.5 to 6 nC), 100 uA / 1 mA | conv | 2.87 / 3.28 nC | 3.97 / 4.61 nC | 1.98 / 2.24 nC | X | met |
| conv_10u: charge per pulse at 10 uA (0.4 to 5 nC, own row) | conv | 1.50 nC, 6.66 kHz | 1.97 nC, 5.09 kHz | 1.16 nC, 8.62 kHz | X | met |
| comp_delay (200 ns) | comp | 51.0 ns | 58.1 ns | 48.3 ns | X | met |
| isupply at 1 mA, typical (3.5 uA) | conv | 2.35 uA | | | X | met |
| isupply_stretch (2.0 uA, stretch) | conv | 2.35 uA | | | X | missed (stretch; one recorded attempt) |
| startup: first pulse after HOLD falls (150 us) | startup | 34.9 us | 46.3 us | 26.4 us | X | met |
| residual: zero-input current after calibration (0.5 to 4 nA, 30 samples) | model | 1.36 to 2.80 nA | 1.51 to 2.57 nA | 1.42 to 2.49 nA | M | met |
| residual_halflsb: the worst of three searches, offset +-half an LSB (0.5 to 4 nA, own row) | model | 1.36 to 2.81 nA | 1.51 to 2.80 nA | 1.41 to 2.81 nA | M | met |
| rel_error: 50 uA to 1 mA after the dead-time-corrected fit, held 10 C (12 %, 30 samples) | model | at most 5.60 % (5.70 uncorrected) | at most 5.78 % (5.86) | at most 8.54 % (8.80) | M | met |
| rel_error_offset: the same on a die with a planted input offset of -4.5 / +4.5 mV, nominal sample (12 %, own row) | model | 6.69 / 6.15 % | 6.87 / 5.78 % | 5.51 / 10.37 % | M | met |
| rel_error_10u: 10 uA to 1 mA (25 %, stretch) | model | 14.4 to 30.1 % | 13.2 to 26.6 % | 15.4 to 42.2 % | M | missed (stretch; noise estimate and drift) |
| model_agreement: model against transistors at 100 uA (+-5 %) | agree | -1.80 % | -2.49 % | -2.70 % | M against X | met |
| logic_bench / logic_reset | logic | 0 failed checks / 0 unknown outputs | | | R | met |
| flow_routing, flow_setup_*, flow_hold_* (5 % derate) | flow | 0 violations; setup 6,103 ns; hold 0.43 / 0.15 ns (slow / fast) | | | F | met |
| core drawn: DRC, LVS | core.toml | | | | layout | clean |
| core latch-up ties: every part of P+Activ in NWell (LU.a) and of N+Activ outside NWell (LU.b) within 20 um of a tie (the kit's deck judges whole regions) | make test (layout/latchup.py) | 18.29 / 18.88 um | | | layout | met |
| core area goal (10,000 um2) | core.toml | 14,329 um2 | | | layout | missed (pending) |
| core_ioff, core_reach (30 samples, own rows) | core_mm | 3 sigma -17.5..+13.8 nA, margin 13.4 LSB or more | -17.8..+13.4 nA, 12.2 LSB | -16.9..+12.9 nA, 13.8 LSB | X | met (3 sigma within 25 nA; margin at least 2 LSB) |
| dac_dnl, dac_dnl_worst, dac_monotonic, dac_lsb (30 samples, own rows) | dac_mm | carry -0.26..+0.18 LSB, worst step 0.26 LSB, LSB 0.98..1.15 nA | -0.29..+0.18 LSB, 0.29 LSB but sample 27, 0.92..1.11 nA | -0.09..+0.35 LSB, 0.35 LSB, 1.00..1.15 nA | S (tomeli_dac's schematic, benches/dac_mm.sp says why) | met, monotonic, but dac_dnl_worst at slow sample 27: 27.78 LSB from an operating point that is no dc solution (tool: row in signoff/pending) |
| comp_release, comp_hyst (30 samples, own rows) | comp_mm | VTH- - VRST 198..245 mV, hysteresis 27..40 mV | 278..327, 26..39 mV | 115..161, 30..42 mV | S | met |
| bias_copies_ilvl / igm / icmp (2 % at 3 sigma, own rows) | bias_mm | | | 1.6 % / 2.7 % / 2.9 % (worst corner) | S | ILVL met; IGM, ICMP missed after three attempts |
| pulse_quiet_in_hold / pulse_after_hold (own rows) | hold | 0 / 3 | 0 / 2 | 0 / 4 | X | met |
| calibrated code / residual, the benches' own search | conv and all | 29 / 2.21 nA | 28 / 2.54 nA | 30 / 1.49 nA | X | |
| planted faults (triode gates; DAC bit 0 in the layout; DAC reference stack; logic counter) | faults | | | | X, layout, R | all four caught |

Other figures of the same run: the model's transconductance 3.48 to 4.13 uS over the 90 samples,
its noise estimate (3 sigma of a 1 s count at 50 uA, from .noise) 2.44 to 2.77 %, the reach 7.74
mV or more (9 of the 30 slow samples under the plan's 8 mV, signoff/pending dac-reach-slow), drift
over 10 C -0.28 to +0.62 nA (signoff/pending gm-drift), dead time 103.4 to 141.2 ns; conv at 100 uA / 1
mA: pulse frequency 34.8 / 305 kHz at tt, reset width 71 to 82 ns, VINT at switch opening less
the static VRST -0.64 / -0.01 mV at tt, +4.01 / +2.75 mV at slow, -0.30 / +0.33 mV at fast. The
PULSE pin is gated by DONE: no edge before DONE in any logic bench case. The recorded power-up
calibrations at slow are in doc/calibration_record.md (made on the DAC before XRG, not rerun on
this netlist). The datasheet is doc/datasheet.md; the
crossings of the ranges are in doc/crossings.md; the review findings and what covers them in
doc/design_review.rst; design failures in doc/notes/; attempts at missed rows in doc/attempts/;
each block's figures in doc/design.md. CI's budget is not met (signoff/pending ci-budget). The
drawn core:

![tomeli_core layout](doc/tomeli_core.png)

doc/tomeli_core.png: made by `make png` (layout/png.py) from `make layout` of commit 596b56e;
75.2 x 190.5 um, the DAC array below, the Gm and switches above, XRG in the gap between them.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice (45, with the kit's OSDI
models), Magic and Netgen (extraction and LVS), a Python with KLayout's module (`$PYTHON_EXE`,
default /opt/eda/bin/python3), Python 3, make, Icarus Verilog (iverilog, vvp), Yosys and
OpenROAD-flow-scripts at `$FLOW_HOME` (the logic's flow), and **signoff**, this project's sign-off command
(installed on the machine; `signoff help`). Two commands do all the set-up:

    make main     # the main job: draws the core, then the whole front end on transistors (the
                  # core extracted) at typical, 100 uA load; prints the calibrated code, the pulse
                  # count (pulses) and the charge per pulse (q_nc, in nC)
    make test     # the project's tests: measurement code, the error model, the logic bench's
                  # reader, planted RTL bugs and leakage sum, the flow's report reader, the
                  # drawn core's latch-up tie distances

`make signoff` runs `signoff run` on every configuration in signoff/ (signoff/core.toml: the
drawn core's DRC, LVS, extraction and its row; signoff/tomeli.toml: every row of the
specification), as CI (.ci/run) does. `make layout` draws the core (build/gds, not committed),
`make png` redraws doc/tomeli_core.png, `make crossings` reruns the crossings of doc/crossings.md,
`make blocks` runs the block benches at typical, `make model`, `make logic` and `make flow` one
bench each, `make calrecord` the recorded calibration (about an hour), `make plots` the
datasheet's figures from a sign-off run. The verdict is the last line of `signoff run`:
only **SIGNOFF PASS** is signed off. While signoff/pending holds rows the run ends SIGNOFF OPEN at
best.

## Layout of the repository

- spice/: one block a file (tomeli_bias, tomeli_inswitch, tomeli_gm, tomeli_dac, tomeli_core,
  tomeli_integ, tomeli_comp, tomeli_afe): a title and the reason for each size beside the device.
- rtl/: tomeli_cal.sv, the calibration logic (SystemVerilog).
- model/: the error model (tomeli.py: calibration, pulse rate, fit, error, noise; records.py:
  reading ngspice's output; bench.py and agree.py: the model and agree benches).
- layout/: the drawn core (tomeli_core.py, the top; dac.py and gm.py, its two halves; kit.py,
  the kit's layers and PCells; png.py, the picture).
- flow/: the logic's stock OpenROAD flow (config.mk, constraints, run.sh, figures.py).
- benches/: the decks of the locked rows (gm, conv, comp, startup), of the project's own rows
  (hold, and the mismatch benches core_mm, dac_mm, comp_mm, bias_mm), the model's decks
  (benches/model/), the logic bench (benches/logic/), the recorded calibration (benches/record/,
  record.toml), the calibration search (trim.inc, meas/trim.ctl), the crossings (crossings.toml);
  benches/meas/ the measurement code; benches/block/ the block benches.
- signoff/: tomeli.toml and core.toml (the configurations), tomeli.limits.toml and
  core.limits.toml (the locked limits, copies), pending (what is not met).
- tests/: the measurement tests (tests/cases/, run by tests/run_cases.py), the model's tests
  (tests/model/), the flow reader's tests (tests/flow/) and the planted faults (tests/faults/,
  patches that the sign-off applies to a copy).
- doc/: datasheet.md (the user's guide) with its figures (plots.py), design.md (each block's
  ports, budgets and results), model.md, tomeli_cal.md, flow.md, calibration_record.md,
  benches.md (what each bench does and prints), design_review.rst (every review finding and
  what covers it), crossings.md, notes/ (design failures with cause and fix), attempts/
  (recorded attempts at missed rows), tomeli_core.png.

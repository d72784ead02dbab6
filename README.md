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
met except two bias-copy rows (missed after three recorded attempts) and two stretch rows; the
plan's own targets not yet met are in signoff/pending.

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
    IBIAS 100 nA ─► tomeli_bias ─ ILVL 50 nA ─► tomeli_integ: 2 pF cap_cmim, reset switch,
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

From one run of `signoff run signoff/tomeli.toml` and `signoff run signoff/core.toml` (what CI
runs), at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, res and cap wcs) and fast (ff,
1.32 V, 70 C, res and cap bcs). View: the transconductor core (switches, Gm, DAC) is its
**extracted layout** (C only) in every bench; the bias tree, integrator and comparator are
**schematic** with estimated wire loads; **model** rows are the error model (doc/model.md) on
parameters that the same run simulates on those transistors; the logic rows are **RTL** and the
**routed** gates. Mismatch rows: 30 fixed-seed samples at each corner.

| row (limit) | bench | tt | slow | fast | status |
|---|---|---|---|---|---|
| gm_linearity: Gm at 50 mV against 0 (+-10%) | gm | -0.90% | -1.20% | -0.45% | met, extracted |
| conv_tt: charge per pulse at typical (2.4 to 3.6 nC) | conv | 2.94 nC at 100 uA, 3.29 nC at 1 mA | | | met |
| q_per_pulse: charge per pulse (1.5 to 6 nC), 100 uA / 1 mA | conv | 2.94 / 3.29 nC | 4.07 / 4.56 nC | 1.97 / 2.27 nC | met |
| comp_delay (200 ns) | comp | 49 ns | 56 ns | 47 ns | met (schematic comparator) |
| isupply at 1 mA, typical (3.5 uA) | conv | 2.33 uA | | | met |
| isupply_stretch (2.0 uA, stretch) | conv | 2.33 uA | | | missed (stretch; one recorded attempt) |
| startup: first pulse after HOLD falls (150 us) | startup | 35.7 us | 47.6 us | 26.1 us | met |
| residual: zero-input current after calibration (0.5 to 4 nA, 30 samples) | model | 1.30 to 2.75 nA | 1.52 to 2.59 nA | 1.10 to 2.72 nA | met |
| rel_error: 50 uA to 1 mA after the fit, held 10 C (12 %, 30 samples) | model | at most 7.3 % | at most 7.2 % | at most 10.3 % | met |
| rel_error_10u: 10 uA to 1 mA (25 %, stretch) | model | 27 to 56 % | 13 to 41 % | 22 to 79 % | missed (stretch; noise estimate and drift) |
| model_agreement: model against transistors at 100 uA (+-5 %) | agree | -2.23 % | -0.57 % | -3.09 % | met |
| logic_bench / logic_reset | logic | 0 failed checks / 0 unknown outputs | | | met, RTL |
| flow_routing, flow_setup_*, flow_hold_* (5 % derate) | flow | 0 violations; setup 6,103 ns; hold 0.45 / 0.15 ns (slow / fast) | | | met, routed |
| core drawn: DRC, LVS | core.toml | | | | clean |
| core area goal (10,000 um2) | core.toml | 14,057 um2 | | | missed (pending) |
| core_ioff, core_reach (30 samples) | core_mm | -17.5 / +13.6 nA | -18.0 / +13.2 nA | -15.7 / +13.5 nA | met (3 sigma; margin 18.5 LSB or more), schematic |
| dac_dnl, dac_dnl_worst, dac_monotonic, dac_lsb (30 samples) | dac_mm | | | carry -0.33..+0.37 LSB, LSB 0.96..1.18 nA, monotonic | met, schematic |
| comp_release, comp_hyst (30 samples) | comp_mm | | | VTH- - VRST >= 148 mV, hysteresis 26..42 mV | met, schematic |
| bias_copies_ilvl / igm / icmp (2% at 3 sigma) | bias_mm | | | 1.6% / 2.7% / 2.9% | ILVL met; IGM, ICMP missed after three attempts |
| pulse_quiet_in_hold / pulse_after_hold | hold | 0 / 3 | 0 / 2 | 0 / 4 | met |
| calibrated code / residual, the benches' own search | conv and all | 30 / 1.73 nA | 29 / 2.09 nA | 31 / 1.99 nA | |
| planted faults (triode gates; DAC bit 0 in the layout; DAC reference stack; logic counter) | faults | | | | all four caught |

Other figures of the same run: the model's transconductance 3.53 to 4.23 uS over the 90 samples,
its noise estimate (3 sigma of a 1 s count at 50 uA, from .noise) 2.4 to 2.8 %, the offset the
calibration reaches 7.8 mV or more; conv at 100 uA / 1 mA: pulse frequency 34.0 / 304 kHz at tt,
reset width 71 to 82 ns, VINT at switch opening less the static VRST 0.32 / 1.45 mV at tt, 7.4 /
8.9 mV at slow, -0.16 / 1.06 mV at fast. One power-up calibration is recorded on transistors at
slow with offsets of both signs (doc/calibration_record.md: codes 47 and 9, DONE at 13.93 ms,
residual 3.03 and 3.32 nA; at -5 mV one code below the static search, signoff/pending
ramp-top-slow). The datasheet is
doc/datasheet.md; the crossings of the ranges are in doc/crossings.md; the review findings and
what covers them in doc/design_review.rst; design failures in doc/notes/; attempts at missed
rows in doc/attempts/; each block's figures in doc/design.md. The drawn core:

![tomeli_core layout](doc/tomeli_core.png)

doc/tomeli_core.png: made by `make png` (layout/png.py) from `make layout`; 75.7 x 185.7 um, the
DAC array below, the Gm and switches above.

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
                  # reader, planted RTL bugs and leakage sum, the flow's report reader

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

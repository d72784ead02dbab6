# Tomeli: charge-metering macro on IHP SG13G2

Tomeli is an analog, mixed-signal IP for a battery-powered radio SoC: it turns the drop across an
external 50 ohm high-side shunt into one output pulse per 3 nC of load charge, for loads of 10 uA
to 1 mA, on 1.08 to 1.32 V and 0 to 70 C, drawing under 3.5 uA, and cancels its own offset at
power-up. It is built from the kit's 1.2 V sg13_lv devices, cap_cmim and rppd; circuits are
hand-written SPICE subcircuits (spice/), benches are plain ngspice decks (benches/).

This is the first cut: every analog block is transistors and the whole front end converts at
every corner with a fixed DAC code. The calibration logic, the error model, the drawn core and
the planted faults are not built yet (signoff/pending lists them).

## Block diagram

    VDD ──┬─────────────── R shunt 50 ohm (external) ──────┬── load 10 uA .. 1 mA
          INP                                               INN
           │                                                 │
    ┌──────▼─────────────── tomeli_core ─────────────────────▼──────────┐
    │ tomeli_inswitch (PMOS, SHORT) ─► tomeli_gm: followers, NMOS pair   │
    │   with Krummenacher triode pair, PMOS loads, cascoded K=5 mirrors  │──► VINT
    │ tomeli_dac: 32-unit source, 0..63 unit sinks (D0..D5), LSB from IGM│──► VINT
    └───────────────▲───────────────────────────────────────────────────┘
                    │ IGM 50 nA                                  VINT │
    IBIAS 100 nA ─► tomeli_bias ─ ILVL 50 nA ─► tomeli_integ: 2 pF cap_cmim, reset switch,
                    │                             VRST level boosted while RST, VREF branch
                    └ ICMP 50 nA ─► tomeli_comp ◄─ VINT, VREF
                                    hysteresis, minimum reset width, RST = fired OR HOLD ─► integ
                                    PULSE = fired AND NOT HOLD ─► SoC counter
    (tomeli_cal, not built: CLK, RST_N, PULSE ─► SHORT, HOLD, D[5:0], DONE, ERR)

tomeli_afe (spice/tomeli_afe.sp) holds all of them with the ports VDD VSS INP INN IBIAS SHORT HOLD
D0..D5 PULSE.

## Results

From one run of `signoff run signoff/tomeli.toml` (the command CI runs), on the **schematic**
(transistors with estimated wire loads; no layout is drawn, so nothing here is extracted, and
no figure comes from a model yet). DAC code 29 at every corner; corners tt (1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, res and cap wcs), fast (ff, 1.32 V, 70 C, res and cap bcs).

| row (limit) | bench | tt | slow | fast | status |
|---|---|---|---|---|---|
| conv_tt: charge per pulse at typical (2.4 to 3.6 nC) | conv | 2.91 nC at 100 uA, 3.25 nC at 1 mA | | | met |
| q_per_pulse: charge per pulse (1.5 to 6 nC) | conv | 2.91 / 3.25 nC | 3.40 / 3.74 nC | 2.81 / 3.01 nC | met on the schematic; extracted core pending |
| gm_linearity: Gm at 50 mV against 0 (+-10%) | gm | -0.68% | -1.08% | +0.19% | met on the schematic; extracted core pending |
| comp_delay (200 ns) | comp | 31 ns | 42 ns | 26 ns | met |
| isupply at 1 mA, typical (3.5 uA) | conv | 2.37 uA | | | met |
| isupply_stretch (2.0 uA, stretch) | conv | 2.37 uA | | | missed (stretch) |
| startup: first pulse after HOLD falls (150 us) | startup | 30.5 us | 36.0 us | 29.4 us | met |
| residual, rel_error, model_agreement | model, agree | | | | pending: model not built |
| logic_bench, logic_reset, flow_* | logic, flow | | | | pending: tomeli_cal not built |

Other figures of the same run: Gm 3.91 / 3.98 / 3.56 uS and zero-input output current
-1.23 / -0.98 / -3.49 nA (gm bench, DAC at code 32); pulse frequency at 100 uA 34.3 / 29.4 /
35.5 kHz; reset width 75 / 73 / 80 ns; VINT at switch opening less the static VRST 0.31 / 5.6 /
-0.20 mV at 100 uA (conv); static VTH+ 0.672 / 0.746 / 0.585 V, VTH- 0.649 / 0.726 / 0.559 V
(comp); no PULSE edge while HOLD toggles (hold). The review findings and what covers them are
in docs/review.md; design failures met on the way, with their causes and fixes, in doc/notes/.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice (45, with the kit's OSDI
models), Python 3, make, and **signoff**, this project's sign-off command (installed on the
machine; `signoff help`). Two commands do all the set-up:

    make main     # the main job: the whole front end on transistors at typical, 100 uA load;
                  # prints the pulse count (pulses) and the charge per pulse (q_nc, in nC)
    make test     # the project's tests: its measurement code against known answers

`make signoff` runs `signoff run` on every configuration in signoff/, as CI (.ci/run) does;
`make blocks` runs the block benches at typical. The verdict is the last line of
`signoff run`: only **SIGNOFF PASS** is signed off. Until the items in signoff/pending are
done the run ends SIGNOFF OPEN at best.

## Layout of the repository

- spice/: one block a file (tomeli_bias, tomeli_inswitch, tomeli_gm, tomeli_dac, tomeli_core,
  tomeli_integ, tomeli_comp, tomeli_afe), each with a header (ports, bias, budgets, results) and
  the reason for each size beside the device.
- benches/: the decks of the locked rows (gm, conv, comp, startup) and of the project's own rows
  (hold); benches/meas/ their measurement code; benches/block/ the block benches.
- signoff/: tomeli.toml (the configuration), tomeli.limits.toml (the locked limits, a copy),
  pending (what is not met or not built).
- tests/: the measurement tests (tests/cases/, run by tests/run_cases.py).
- doc/design_review.rst, docs/review.md, doc/notes/: review cases, review table, design notes.

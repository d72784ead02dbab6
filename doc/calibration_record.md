# Tomeli: one power-up calibration recorded on transistors

One whole power-up of the macro, from the supply ramp to DONE and a residual measured after it,
recorded at the slow corner with a planted input offset of each sign. It covers R3 and R4 of the
design review and case 1 of doc/design_review.rst on the logic side. Run once outside CI
(`make calrecord`); a run is about an hour of one core.

## What was run

    signoff sim benches/record.toml calrec --corner slow --at vos=5e-3  --out build/record/pos
    signoff sim benches/record.toml calrec --corner slow --at vos=-5e-3 --out build/record/neg

Configuration benches/record.toml (outside signoff/, no limit), deck benches/record/calrec.sp,
measurement benches/record/calrec.ctl (tests: tests/cases/record_*.sp, run by `make test`).
The GDS of `make layout` was in place (build/gds/tomeli_core.gds). Both runs ran side by side,
one core each: +5 mV in 54 minutes, -5 mV in 44 minutes. The first -5 mV run, at a 200 ns largest
step, stopped at 9.143 ms with "timestep too small"; cause and fix in
doc/notes/calrec-slow-trip.md. A +5 mV run at 200 ns ran through and printed the same counts,
codes, times, capacitance and residual as the one below to the digits shown.

Netlist: the front end as committed in 3bf4aeb, before the Gm's NMOS cascodes grew for the fast
corner (XCN1 4u/2u and XCN2 4u/2u then; 24u/4u and 12u/4u now, doc/attempts/rel_error-4.md).
The runs were not repeated on the present core: a rerun was started and stopped unfinished to
free the machine for the sign-off run. The change moves the core's output conductance at slow
from about -2.9 to -2.1 nS (model bench) and leaves the logic, the DAC and the bias tree, which
R3, R4 and case 1 concern, as they were.

Corner: slow of signoff/tomeli.toml: ss, 1.08 V, 0 C, res, cap and hbt wcs.

View: tomeli_afe on transistors, with tomeli_core (input switches, Gm, trim DAC) **extracted**
from its layout (Magic, C only, as signoff/tomeli.toml does with its [[cell]] layout key) and
tomeli_bias, tomeli_integ and tomeli_comp **schematic** with their estimated wire loads. The
logic is **RTL**: rtl/tomeli_cal.sv (md5 b53cb354) compiled by Icarus Verilog 13.0 into the run
folder and run inside ngspice-45 through the XSPICE d_cosim model (simulation "ivlng"). No
figure comes from a model.

## The bench

- Supply: VDD ramps 0 to 1.08 V in 10 us; IBIAS 0 to 100 nA in 10 us from a source behind 1 Gohm.
  Zero load: the 50 ohm shunt to VDD carries nothing, INP = INN = VDD.
- CLK 32.768 kHz (2 ns edges) from 10 us; RST_N low through the ramp, released at 50 us.
- Logic: benches/record/tomeli_cal_cosim.sv wraps tomeli_cal with one input vector
  {CLK, RST_N, PULSE} and one output vector {SHORT, HOLD, D[5:0], DONE, ERR} (d_cosim lists a
  vector's bits MSB first, as a concatenation does; checked on a stand-in module first). Its
  outputs leave through dac_bridges with 2 ns edges into VDD-level sources and then kit
  inverters (sg13g2_inv_1) into SHORT, HOLD and D0..D5, as the conv bench drives them. PULSE
  carries the conv bench's load (a kit inverter and 50 fF) and returns to the logic through an
  adc_bridge at VDD/2.
- Planted offset: the extracted core cannot hold a source inside it, so the offset is planted as
  the output current it makes. Stage 1 of the deck measures that current on a second extracted
  core at the corner (metering mode, code 32, OUT held at mid-ramp, IGM 50 nA behind 1 Gohm): the
  DC change of its output current when GP - GN goes from 0 to vos. The transient injects that
  current into VINT from an ideal bench current source, ramped with the supply. No 1 Gohm is put
  beside it: an input offset leaves the core through the core's own output resistance, and a
  1 Gohm from VDD would add (VDD - VINT)/1 Gohm, 0.3 to 0.65 nA across the ramp, which is not
  part of the offset (the Gm's output conductance at slow is 2.2 to 5.6 nS in its block bench,
  signoff/pending gm-rout, and 2 to 8 nS along this run's ramp, doc/notes/calrec-slow-trip.md).
- Stage 2: the search of the other whole-circuit benches (benches/trim.inc, benches/meas/trim.ctl)
  on its fixture core, with the same planted current on the fixture's output: the code a static
  search ends on, to compare with the recorded one.
- Stage 3: the transient to 15.6 ms, largest step 100 ns, with the waveform kept in the run
  folder (calrec.raw, not committed). A first 2 ms piece at 200 ns took 6.5 minutes.
- Residual: a known 4 nA step into VINT at 14.8 ms, about 0.9 ms after DONE. VINT's slope through
  mid-ramp (+-10 mV about the mean of VREF and VINT at DONE, VINT then held at VRST) on the first
  ramp after DONE, s0, and on the first ramp after the step, s1, give C = 4 nA / (s1 - s0) and the
  net current into VINT at mid-ramp I = C x s0. This is the current the trim search's ires_na
  means (OUT held at mid-ramp), here with everything on VINT (core, reset switch, comparator
  input, wiring) and with the code the logic set.

## Results

Figures printed by the two runs (run.log in build/record/pos/spec/calrec/slow_vos_0.005 and
build/record/neg/spec/calrec/slow_vos_-0.005); times from power-up (VDD starts at 0), RST_N
released at 0.05 ms.

| figure | +5 mV | -5 mV |
|---|---|---|
| large-signal Gm over 0..vos, code 32, OUT at mid-ramp (gm_us) | 4.019 uS | 4.023 uS |
| planted current into VINT (ioff_na) | +20.09 nA | -20.12 nA |
| static search on the trim fixture: code, residual at mid-ramp | 48, 2.00 nA | 11, 1.75 nA |
| first trial bit set, D5 rising (set5_ms) | 1.048 ms | 1.048 ms |
| bit-5 window opens, HOLD's first fall (w5_ms) | 1.109 ms | 1.109 ms |
| pulses in the windows of bits 5, 4, 3, 2, 1, 0 | 52, 5, 0, 0, 0, 2 | 0, 0, 13, 1, 0, 0 |
| code from those counts, with the step back (code_counts) | 48 | 11 |
| code on D5..D0 at the end (rec_code) | 48 | 11 |
| DONE rising (done_ms); SHORT falling, once (short_fall_ms) | 13.926 ms; 13.926 ms | 13.926 ms; 13.926 ms |
| ERR at the end | 0 | 0 |
| PULSE rises while HOLD was high, power-up to DONE (hold_pulses) | 0 | 0 |
| bias nodes within 0.3 mV of their final value from: IGM, DAC VBN, DAC VP2 | 0.034, 0.733, 0.727 ms | 0.034, 0.665, 0.663 ms |
| margin to the first trial bit (bias_margin_ms) | 0.314 ms | 0.383 ms |
| VBN, VP2 at the bit-5 window's opening, less their final values | +1.90, -2.02 mV | +2.09, -2.21 mV |
| VINT's capacitance from the 4 nA step (c_pf) | 2.329 pF | 2.339 pF |
| residual: net current into VINT at mid-ramp after DONE (rec_ires_na) | 1.98 nA | 1.78 nA |

The pulse times and the node values quoted below were read from each run's calrec.raw with
ngspice `meas` (`load calrec.raw`, PULSE rising through 0.54 V), outside the deck:

- +5 mV. Bit 5 (code 32, about +20 nA): the first pulse 39 us after the window opens, then every
  37.94 us at first and 38.06 us from the fifth period on. Bit 4 (code 48): first pulse after
  410 us, then every 379.5 us. Bit 0 (code 49): pulses 965 us after the opening and 936 us
  later. After DONE (code 48, zero load): pulses 395 us after DONE and 379.5 us later, then
  every 123 us with the 4 nA step.
- -5 mV. Bits 5 and 4 (codes 32 and 16, net current below zero): no pulse; VINT stays at
  VRST. Bit 3 (code 8): first pulse after 158 us, then every 147.7 us. Bit 2 (code 12): one
  pulse, 1.626 ms after the opening, 0.39 ms before the window closes: VINT creeps up to VTH+
  (the top of the ramp at slow is flat, doc/notes/calrec-slow-trip.md). After DONE (code 11): a
  pulse 449 us after DONE and the next 427.5 us later.

Both recorded searches end on the code of the static search at the same corner with the same
planted current (48 and 11), so the transient effects below did not change a decision at these
two offsets. The residuals, 1.98 and 1.78 nA with everything on VINT, agree with the fixture's
2.00 and 1.75 nA (core only, OUT held at mid-ramp) within 0.03 nA, and lie inside the 0.5 to
4 nA of the residual row (a row of the model; these are transistor figures); the zero-load pulse
period after DONE is 380 to 430 us.

### What R3 shows on this run

The macro needs 13.93 ms from power-up (13.88 ms from RST_N) before it meters: SHORT and HOLD stay
high from the supply ramp through the 1 ms pre-hold (HOLD and SHORT at 1.080 V from 12 us) and
between windows, and SHORT falls once, together with HOLD's seventh fall and DONE, at 13.926 ms.
The 150 us start-up row cannot be met from RST_N; it is judged from that release, the state the
startup bench powers up in (SHORT and HOLD high, both released together). At zero load the first
pulse after the release comes after the residual's period (395 and 449 us here); the startup bench
times it at 100 uA.

### What R4 shows on this run

The bias tree and the DAC's gate lines settle from power-up well before the first trial bit:
IGM within 0.3 mV (about 1% of a weak-inversion current) of its final value by 0.034 ms, the
DAC's sink gate VBN and its source gate VP2 by 0.66 to 0.73 ms, 0.31 to 0.38 ms before D5 is set
at 1.048 ms and 0.38 to 0.45 ms before the bit-5 window opens at 1.109 ms. The 1 ms pre-hold is
enough at the slow corner. Without it, at R4's window opening of 0.183 ms, VBN stood at 0.1196 V
against 0.2171 V settled (+5 mV run's waveform): the sinks would have been far from their
current.

Found on the way: each code change kicks the DAC's gate lines. When D5 rises VBN jumps +4.1 mV
(0.21714 V at 1.04 ms, 0.22125 V at 1.06 ms) and VP2 -4.1 mV, and both decay with a time constant
of about 75 us; at the window's opening VBN is still +1.9 to +2.1 mV off, about 6% on every unit
sink (n UT is about 32 mV at 0 C). At code 32 the fixed source, taken from VBN through its own
unit copies, moves with the sinks: the bit-5 window's first period is 37.94 us against 38.06 us
later, 0.3% of 20 nA. At other codes the kick leaves (code - 32) x LSB x its fraction, largest in
the first 0.1 to 0.2 ms of a window; it moved no decision here, and the margin it leaves near the
threshold is not measured (later kicks: VBN -1.6 mV at 3.2 ms when code 16 is set in the -5 mV
run).

### What case 1 shows on this run

PULSE never rose while HOLD was high, from power-up to DONE, through seven HOLD falls and six
rises in each run (hold_pulses = 0), and the logic kept exactly the bits whose windows held a
pulse (code_counts = rec_code in both runs, including the bit-2 window of the -5 mV run with
its single late pulse). No HOLD edge was counted.

## Not done

- One corner (slow) and two offsets (+-5 mV, well inside the DAC's reach); no run at tt or fast,
  no mismatch sample, no offset near or past the ends of the reach, so no run ended with ERR.
- The logic is RTL in Icarus, with no gate delays; the synthesised netlist was not in the loop.
- The bias tree, integrator and comparator are schematic; the core is extracted with
  capacitance only.
- The offset is planted as an ideal current into VINT, so it has none of the Gm's own
  compliance at the top of the ramp; the residual is measured at mid-ramp, not averaged over
  the ramp.
- The deck probes the DAC's gate lines by the extracted netlist's names (xdut.xc.xdac_vbn,
  xdut.xc.xdac_vp2); with `--schematic` those nets are named otherwise and the run stops.
- d_cosim prints one warning at 1 ns ("output scheduled with impossible delay (-2e-12)"),
  during the supply ramp with RST_N low; in both runs the logic's outputs are those of reset
  from then on, and the warning was not traced further.

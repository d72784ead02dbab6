# Tomeli: one power-up calibration recorded on transistors

One whole power-up of the macro, from the supply ramp to DONE and a residual measured after it,
recorded at the slow corner with a planted input offset of each sign. It covers R3 and R4 of the
design review and case 1 of doc/design_review.rst on the logic side. Run once outside CI
(`make calrecord`); a run is about an hour of one core.

## What was run

    signoff sim benches/record.toml calrec --corner slow --at vos=5e-3  --out build/record/pos
    signoff sim benches/record.toml calrec --corner slow --at vos=-5e-3 --out build/record/neg
    signoff sim benches/record.toml calrec --corner slow --at vos=-1.7e-3 --out build/record/worst2

The third offset is the model's least-margin sample of the row residual_halflsb at slow (sample
28: its offset at code 32, -2.17 mV, less the nominal sample's, -0.43 mV; model bench of
`signoff run signoff/tomeli.toml` and `signoff sim signoff/tomeli.toml model --corner slow
--samples 0`). At -1.74 mV the transient stopped at 4.53 ms with 'timestep too small' (run folder
build/record/worst); -1.7 mV, the same position to 0.04 mV (0.15 LSB), was run in its place.

Configuration benches/record.toml (outside signoff/, no limit), deck benches/record/calrec.sp,
measurement benches/record/calrec.ctl (tests: tests/cases/record_*.sp, run by `make test`).
The GDS of `make layout` was in place (build/gds/tomeli_core.gds). Both runs ran side by side,
one core each, beside a whole sign-off run on six: +5 mV in 47 minutes, -5 mV in 38 minutes.
Earlier records on earlier netlists (codes 48 and 11, residuals 1.98 and 1.78 nA) are replaced by
this one.

Netlist: the front end as committed with this record: the DAC with eight-series units and NB
under a cascode with its level shift (doc/notes/dac-diode-tempco.md), VREF's resistor in rhigh
(doc/attempts/rel_error-6.md), the comparator's hysteresis switch as a transmission gate
(doc/notes/comp-hyst-switch.md), the Gm's NMOS cascodes of doc/attempts/rel_error-4.md.

Corner: slow of signoff/tomeli.toml: ss, 1.08 V, 0 C, res, cap and hbt wcs.

View: tomeli_afe on transistors, with tomeli_core (input switches, Gm, trim DAC) **extracted**
from its layout (Magic, C only, as signoff/tomeli.toml does with its [[cell]] layout key) and
tomeli_bias, tomeli_integ and tomeli_comp **schematic** with their estimated wire loads. The
logic is **RTL**: rtl/tomeli_cal.sv (md5 4532aea4) compiled by Icarus Verilog 13.0 into the run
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

## Results on the netlists of commit 6a35774

The runs above on the front end of commit 6a35774 (the Gm's PMOS cascode from one strong-inversion
diode, the swing 15 % lower on 2.35 pF, XCN1 17u; the search of benches/meas/trim.ctl on
measured ramps; the logic with its PULSE pin gated by DONE), one core each, beside a whole
sign-off run and the crossings.

| figure | +5 mV | -5 mV | -1.7 mV |
|---|---|---|---|
| planted current into VINT (ioff_na); Gm (gm_us) | +19.86 nA; 3.973 uS | -19.89 nA; 3.977 uS | -6.76 nA; 3.975 uS |
| static search on the trim fixture (measured ramps): code, residual at mid-ramp | 48, 1.02 nA | 10, 1.83 nA | 22, 2.18 nA |
| pulses in the windows of bits 5 to 0 | 40, 2, 0, 0, 0, 0 | 0, 0, 8, 0, 4, 1 | 0, 19, 0, 9, 4, 2 |
| code from those counts (code_counts) and on D5..D0 at the end (rec_code) | 47, 47 | 10, 10 | 22, 22 |
| DONE rising (done_ms); ERR | 13.926 ms; 0 | 13.926 ms; 0 | 13.926 ms; 0 |
| PULSE rises with HOLD high (hold_pulses); the PULSE pin's rises before DONE (pin_pulses) | 0; 0 | 0; 0 | 0; 0 |
| margin of the bias nodes to the first trial bit (bias_margin_ms); VBN, VP2 at the bit-5 window less before D5 | 0.001 ms; +2.84, -2.97 mV | 0.012 ms; +2.91, -3.02 mV | 0.011 ms; +2.91, -3.03 mV |
| VINT's capacitance (c_pf); residual after DONE (rec_ires_na) | 2.820 pF; 2.15 nA | 2.798 pF; 1.85 nA | 2.802 pF; 2.20 nA |

The recorded search and the static search on measured ramps agree within one code: on the same
code at -5 mV (10) and -1.7 mV (22), with the residual predicted to 0.02 nA, and one code apart at
+5 mV (47 against 48: code 48's 1.02 nA at mid-ramp did not fire in its window, so the record
steps back from 48 to 47 with 2.15 nA). The model's sample 28, whose offset the -1.7 mV run
plants, ends on code 22 as well (1.51 nA, its DAC mismatch aside); the model's nominal sample at
slow and the benches' search end on code 28 with 2.54 nA at zero planted offset. The pin's
pulses before DONE are 0 in every run, while the search itself pulsed 42, 13 and 34 times. The
bias margin at +5 mV is still about 1 us (signoff/pending dac-vbn-settle). Each run took about
an hour of one core beside other jobs.

## Results of the earlier netlist (commit bcee678)

Figures printed by the two runs (run.log in build/record/pos/spec/calrec/slow_vos_0.005 and
build/record/neg/spec/calrec/slow_vos_-0.005); times from power-up (VDD starts at 0), RST_N
released at 0.05 ms.

| figure | +5 mV | -5 mV |
|---|---|---|
| large-signal Gm over 0..vos, code 32, OUT at mid-ramp (gm_us) | 4.007 uS | 4.012 uS |
| planted current into VINT (ioff_na) | +20.04 nA | -20.06 nA |
| static search on the trim fixture: code, residual at mid-ramp | void (49, 17.76 nA: read from ngspice's transient fallback, below) | 10, 2.28 nA |
| first trial bit set, D5 rising (set5_ms) | 1.048 ms | 1.048 ms |
| bit-5 window opens, HOLD's first fall (w5_ms) | 1.109 ms | 1.109 ms |
| pulses in the windows of bits 5, 4, 3, 2, 1, 0 | 41, 3, 0, 0, 0, 0 | 0, 0, 9, 0, 4, 0 |
| code from those counts, with the step back (code_counts) | 47 | 9 |
| code on D5..D0 at the end (rec_code) | 47 | 9 |
| DONE rising (done_ms); SHORT falling, once (short_fall_ms) | 13.926 ms; 13.926 ms | 13.926 ms; 13.926 ms |
| ERR at the end | 0 | 0 |
| PULSE rises while HOLD was high, power-up to DONE (hold_pulses) | 0 | 0 |
| last time a bias node was 0.3 mV from its value 1 us before D5 rose: IGM, DAC VBN, DAC VP2 | 0.034, 1.047, 0.990 ms | 0.034, 0.990, 0.930 ms |
| margin to the first trial bit (bias_margin_ms) | 0.001 ms | 0.057 ms |
| VBN, VP2 at the bit-5 window's opening, less their values before D5 | +2.82, -2.99 mV | +3.00, -3.18 mV |
| VINT's capacitance from the 4 nA step (c_pf) | 2.456 pF | 2.399 pF |
| residual: net current into VINT at mid-ramp after DONE (rec_ires_na) | 3.03 nA | 3.32 nA |

Pulse times and node values below were read from each run's calrec.raw outside the deck
(ngspice `load`, `wrdata` of PULSE, HOLD, VINT, VREF and VBN, then a short Python reading;
PULSE and HOLD through 0.54 V):

- +5 mV. Bit 5 (code 32, about +20 nA): the first pulse 50 us after the window opens, then every
  47.9 us. Bit 4 (code 48): pulses 693, 1310 and 1926 us after the opening (617 us apart). Bits
  3 to 0 (codes 56, 52, 50, 49): none; in bit 0's window VINT rose to 0.765 V, 52 mV under VREF.
  After DONE (code 47, zero load): pulses 359 us after DONE and 341 us later, then every 134 us
  with the 4 nA step.
- -5 mV. Bits 5 and 4 (codes 32 and 16, net current below zero): no pulse; VINT stays at
  VRST. Bit 3 (code 8): first pulse after 253 us, then every 214 us (9 in the window). Bit 2
  (code 12): none; VINT reached 0.643 V. Bit 1 (code 10): pulses from 470 us, every 447 us (4).
  Bit 0 (code 11): none; VINT crept to 0.802 V, 15 mV under VREF and about 12 mV under VTH+.
  After DONE (code 9): a pulse 319 us after DONE and the next 288 us later.
- VBN, the DAC's sink gate line: 225.66 mV at 1.0 ms, 226.04 to 226.14 mV from 1.5 ms to the
  end between kicks (a settled value of about 226.1 mV): at D5's rise it was still 0.4 to 0.45 mV
  low, about 1.3 % on every unit sink and on the source.

At -5 mV the recorded search ends one code below the static search at the same corner with the
same planted current (9 against 10), and its residual is one LSB higher (3.32 nA against 2.28
nA): in code 11's window the net current at mid-ramp, about 1.2 nA by the static search, did
not carry VINT to VTH+ in 2.01 ms. The net current into VINT falls at the ramp's top at slow
(signoff/pending ramp-top-slow, doc/notes/calrec-slow-trip.md); with VREF's resistor in rhigh
the top at slow is now 0.81 V against 0.75 V, and the Gm's PMOS cascodes have less room under a
1.08 V supply. At +5 mV the static search read its ops from ngspice's transient fallback (two
"Transient op" notes in the run's log; a rerun of stage 2 with reltol 1e-3 gave the same), so
its code 49 and 17.76 nA are no operating point (doc/notes/model-transient-op.md) and the
recorded code 47 has no static code to compare with. Both residuals lie inside the 0.5 to 4 nA
of the residual row (a row of the model; these are transistor figures); the zero-load pulse
period after DONE is 290 to 340 us.

### What R3 shows on this run

The macro needs 13.93 ms from power-up (13.88 ms from RST_N) before it meters: SHORT and HOLD stay
high from the supply ramp through the 1 ms pre-hold (HOLD and SHORT at 1.080 V from 12 us) and
between windows, and SHORT falls once, together with HOLD's seventh fall and DONE, at 13.926 ms.
The 150 us start-up row cannot be met from RST_N; it is judged from that release, the state the
startup bench powers up in (SHORT and HOLD high, both released together). At zero load the first
pulse after the release comes after the residual's period (359 and 319 us here); the startup bench
times it at 100 uA.

### What R4 shows on this run

The bias tree settles from power-up well before the first trial bit (IGM within 0.3 mV by
0.034 ms), but the DAC's gate lines only just: VBN and VP2 came within 0.3 mV of their value at
D5's rise 0.93 to 1.05 ms after power-up, 1 to 118 us before D5 is set at 1.048 ms, and VBN was
then still 0.4 mV under its settled value (1.3 % on each unit). The earlier DAC (a diode NB, six-
series units of 45 um2) settled by 0.66 to 0.73 ms; the present one carries about a third more
gate area on VBN (71 units of 60 um2) behind a reference of a few nA. The 1 ms pre-hold is
just enough at the slow corner; it has no margin left (signoff/pending dac-vbn-settle).

Each code change kicks the DAC's gate lines. When D5 rises VBN jumps +4.9 mV (225.74 mV at
1.04 ms, 230.65 mV at 1.06 ms) and VP2 about as much the other way, and both decay with a time
constant of about 75 us; at the window's opening VBN is still +2.8 to +3.0 mV off, about 9 % on
every unit sink (n UT is about 32 mV at 0 C), against +1.9 to +2.1 mV with the earlier DAC. At code
32 the fixed source, taken from VBN through its own unit copies, moves with the sinks. At other
codes the kick leaves (code - 32) x LSB x its fraction, largest in the first 0.1 to 0.2 ms of a
window; it was not separated from the ramp-top effect above, and the margin it leaves near the
threshold is not measured (signoff/pending dac-gate-kick).

### What case 1 shows on this run

PULSE never rose while HOLD was high, from power-up to DONE, through seven HOLD falls and six
rises in each run (hold_pulses = 0), and the logic kept exactly the bits whose windows held a
pulse (code_counts = rec_code in both runs). No HOLD edge was counted.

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
- The static search of the +5 mV run is void (transient fallback, above); it was not repeated
  with another homotopy.
- d_cosim prints one warning at 1 ns ("output scheduled with impossible delay (-2e-12)"),
  during the supply ramp with RST_N low; in both runs the logic's outputs are those of reset
  from then on, and the warning was not traced further.

# tomeli_cal: start-up calibration logic

rtl/tomeli_cal.sv, synthesisable SystemVerilog. At power-up it shorts the transconductor's inputs,
searches the trim DAC's code for the smallest positive residual (one bit at a time, from the pulse
count of a 2.01 ms window), steps one code back, hands the front end over to metering and sleeps.
Its bench, reset test and planted fault are in benches/logic/ and tests/faults/. Every figure here
comes from RTL simulation in Icarus Verilog 13.0 or from yosys 0.69 on the kit's standard cells,
and names its command.

## Ports

| port | dir | meaning |
|---|---|---|
| CLK | in | 32.768 kHz, the only clock of the search |
| RST_N | in | asynchronous reset, active low; its release is synchronised |
| PULSE | in | from tomeli_comp, asynchronous: pulses as short as 40 ns, up to 110 kHz and more |
| SHORT | out | 1: Gm inputs shorted (tomeli_inswitch); low only once DONE |
| HOLD | out | 1: integrator held at VRST and PULSE held low (tomeli_comp) |
| D[5:0] | out | trim DAC code (tomeli_dac D0..D5) |
| DONE | out | 1: search over, metering; stays until the next reset |
| ERR | out | 1 with DONE when the search ended at code 0 or 63 |
| PULSE_OUT | out | the macro's PULSE pin: PULSE AND DONE, low through the whole search |

Every output is a flip-flop, except SHORT (the inverse of the DONE flip-flop), ERR (the AND of a
flip-flop set two cycles earlier with DONE) and PULSE_OUT, so no output but PULSE_OUT glitches.
PULSE_OUT is one AND gate: the search counts the ungated PULSE, and nothing it does reaches the
SoC's counter (at +5 mV and slow the recorded search made 44 pulses before DONE, at +8 mV about
110, doc/calibration_record.md). A pulse under way as DONE rises leaves the pin shortened; the
reset (RST_N low) clears DONE and so the pin at once.

## Sequence and timing

While RST_N is low: SHORT = HOLD = 1, D = 0, DONE = ERR = 0, at once (asynchronous clear). After
RST_N rises, two flip-flops synchronise the release (the first two CLK edges), then a pre-hold
counts 31 more edges: the first trial code is set on the 33rd rising edge after RST_N rises, 32 to
33 cycles (1.0 ms) after it, so that the bias tree and DAC settle before the first window (R4).

Cycle j counts rising CLK edges from the first trial code (step k = 0..5 tries bit 5 - k):

| j | event |
|---|---|
| 70k | trial code set: the bits kept so far plus bit 5 - k; HOLD high; counter cleared |
| 70k + 1 | counter's clear released |
| 70k + 2 | HOLD falls: the window opens |
| 70k + 68 | HOLD rises: the window closes after 66 cycles (2.014 ms); the synchroniser samples the counter on this edge |
| 70k + 70 | decision: bit kept if a pulse came; the next step begins on the same edge |
| 420 | final code: the search's code less one; at 0 or 63 the code stays and ERR is stored |
| 422 | SHORT and HOLD fall, DONE rises, ERR shows; nothing moves after this edge |

HOLD is thus high for 2 cycles after every code change (at the first step the pre-hold comes
before them), and for 4 cycles between two windows: 2 for the synchroniser to read the closed
window, 2 with the new code. DONE comes 454 to 455 cycles (13.86 to 13.89 ms) after RST_N rises;
the plan's estimate of about 13.5 ms had no cycles for the synchroniser.

The search keeps a bit if at least one pulse came in its window, so it ends on the largest code
whose residual exceeds C dV / (2.014 ms - comparator delay), about 0.3 nA, when the DAC is
monotonic. One step back leaves the residual one LSB above that. At 0 (no step back possible) and
63 (offset past the positive end) ERR rises with DONE and the code stays. With a DAC step that is
not monotonic the search follows its bit decisions, and the bench reproduces them.

## Counter and synchroniser

- PULSE clocks one flip-flop whose D input is tied high: a counter saturating at one. The decision
  needs only "at least one pulse", and a single bit crosses into the CLK domain with no code to
  tear. Any pulse that meets the flip-flop's minimum clock width sets it, at any rate.
- Its clear is asynchronous, driven by a flip-flop (clr). clr is high in reset and pre-hold, from
  each decision (j = 70k + 70) until one cycle before the next window opens, and for good once the
  final code is set, so PULSE cannot change the counter while asleep.
- A two-flip-flop synchroniser runs on CLK all the time. The decision at j = 70k + 70 reads its
  second stage, which holds the counter as sampled on the closing edge j = 70k + 68. A pulse that
  lands on that edge may leave the first stage metastable; it has one whole cycle (30.5 us) to
  settle before the second stage takes it.

## Registers

21 flip-flops: rst_q (2), the pulse flag seen, its synchroniser seen_q (2), cnt (7), D (6), clr,
HOLD and DONE. There is no step counter and no ERR flip-flop (doc/notes/logic-leakage.md):

- The bit on trial is D's lowest set bit, since the bits under it are still clear. D = 0 is the
  pre-hold and D[0] = 1 the last step. The next code is written bit by bit: a set bit k stays
  if a pulse came or a set bit lies under it, and a clear bit k is set as the next trial when
  bit k + 1 is the lowest set bit (bit 5 when D = 0). In the last step the code goes one back
  unless it is 0 or 63.
- cnt counts each step's 70 cycles (0 to 69) and the pre-hold's last 31 (39 to 69). The final
  code loads it with 1111e00 (e = 1 for ERR), a count that no step reaches. It counts on to
  1111e01; the next edge sets DONE and leaves cnt at 1111e10, where it stops. ERR is cnt[2] AND
  DONE.
- Only cnt stops once DONE (its carry in is NOT DONE). D, clr, HOLD and DONE change only on
  counts that the stopped cnt no longer shows, so they need no enable.

## HOLD edges are never counted (doc/design_review.rst, case 1)

The analog side keeps PULSE low while HOLD is high (PULSE = fired AND NOT HOLD in tomeli_comp,
rows pulse_quiet_in_hold and pulse_after_hold). The logic does not rely on it. The order in each
step is:

1. j = 70k + 68: HOLD rises and the window closes; the synchroniser samples the counter on this
   same edge, so a PULSE edge that HOLD's rise might cause comes after the sample.
2. j = 70k + 70: the sample is read, then the counter is cleared and the next code is set. The
   clear comes after HOLD's last edge that could make a rising PULSE edge, and after the read.
3. j = 70k + 71: the clear is released while HOLD is still high.
4. j = 70k + 72: HOLD falls and the window opens with the counter clear. HOLD's falling edge
   gives at most a falling PULSE edge, which the counter ignores.

The bench shows both halves: with the model's PULSE held low in HOLD, the counter is never set
when no pulse is due; and with a comparator that ORs HOLD into PULSE (the fault of case 1), the
search still ends on the same codes.

The pin: in every case the bench counts PULSE_OUT's edges before DONE (none allowed), checks
PULSE_OUT against PULSE AND DONE 2 ps after every PULSE or DONE edge, and counts each PULSE
after DONE on the pin; at -8, -5, +5 and +8 mV it also checks that the search itself pulsed, so
that the gate is exercised (`make logic`: at -8 mV 3 PULSE and 0 pin edges before DONE, at +5
mV 78 and 0). Two planted RTL bugs, the pin ungated and the pin gated by HOLD in place of DONE,
are caught by `benches/logic/mutants.sh` (17 mutants, none missed).

## Synthesis

    yosys -p "read_liberty -lib $LIB; read_slang rtl/tomeli_cal.sv --top tomeli_cal;
              synth -top tomeli_cal -flatten; dfflibmap -liberty $LIB; abc -liberty $LIB;
              opt_clean -purge; check -assert; stat -liberty $LIB"
    LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

gives 105 cells (limit 300), of which 21 are sg13g2_dfrbpq_1, 1,827 um2 of cell area, and no
problem in `check -assert`.

**Leakage.** `benches/logic/leakage.sh` runs this command and sums the cell_leakage_power of the
kit's Liberty over the cells, at three corners. The current is that power over the Liberty's
voltage. It exits non-zero when yosys fails, the counts don't add up, or a cell has no value.

| Liberty | leakage | current |
|---|---|---|
| typical 1.2 V, 25 C | 19.92 nW | 16.60 nA |
| slow 1.08 V, 125 C | 88.25 nW | 81.71 nA |
| fast 1.32 V, -40 C | 45.31 nW | 34.32 nA |

The plan allows 0.02 uA for the logic asleep, at typical. The flip-flops carry 10.72 nW of the
typical figure (0.51 nW each; the kit has no cheaper one with reset, and none without). This is an
estimate from the kit's tables, not a simulation. The kit ships no Liberty at 70 C. The RTL with a
step counter and an ERR flip-flop gave 134 cells, 25 flip-flops, 25.22 nW and 21.02 nA typical.

The routed design has more cells. The same script on the routed netlist of doc/flow.md's run,
`benches/logic/leakage.sh <work>/orfs/results/ihp-sg13g2/tomeli_cal/base/6_final.v` (<work>:
flow/run.sh's work folder), gives 130 cells, 23.84 nW, 19.86 nA typical (105.17 nW slow,
53.98 nW fast). The flow adds 11 port buffers, 6 fanout buffers, 2 hold delay cells, 5 clock
buffers and one more tie cell. The place-and-route flow and its timing are described in
doc/flow.md.

## Bench

`benches/logic/run.sh` compiles and runs two tops with `iverilog -g2012` and `vvp` (in
$SIGNOFF_DIR if set, else build/logic/run), prints `failures = N` and `unknown_outputs = N`, and
exits non-zero when a compilation warns or fails, a simulation fails or a figure line is missing
(benches/logic/figure.sh reads each line and refuses a missing, repeated or garbled one). The
whole run takes about 1.3 s.

**The front-end model** (benches/logic/afe_model.sv), event-driven in real numbers:
I_res = Gm (Vos + Vin when SHORT is low) + 32 LSB - sum of D[k] w[k] LSB, with per-bit weights
w[k] the bench can set. The integrator sits at VRST while HOLD is high, ramps at I_res / C while
HOLD is low (clamped at 0 V when I_res is negative) and, a comparator delay after it reaches
VTH+, fires a 40 ns pulse and resets to VRST. PULSE is forced low while HOLD is high, or, as the
case-1 fault, taken as fired OR HOLD. Defaults: Gm 4 uS, LSB 1.10 nA (the tt figure of R5), C 2 pF,
VRST 0.35 V, VTH+ 0.65 V, delay 36 ns, Vin 20 mV (400 uA) once DONE.

**The search bench** (benches/logic/tb_logic.sv) computes each case's trial codes, final code and
ERR from the model (a trial keeps its bit when the first pulse, C dV / I_res plus the delay, comes
before the 66-cycle window ends) and, for a monotonic DAC, checks that this equals the largest
code whose residual exceeds C dV / (window - delay), less one. It refuses a case in which a first
pulse lands within 5 ns of a window's end. For each case it then checks:

- the reset state, at once when RST_N falls and at every cycle of the pre-hold;
- the first trial code (32) 32 to 33 cycles after RST_N rises, on a CLK edge;
- every output at every cycle from there to DONE and 20 cycles beyond it, against the timing
  table above (2 hold cycles, 66-cycle windows, 4 HOLD cycles between windows, the trial codes,
  final code at j = 420, DONE and ERR at j = 422);
- that no output moves except on a rising CLK edge or at once on reset;
- that the counter is clear whenever a window opens;
- asleep: that no register of the logic moves while PULSE runs at the metering rate (at least 10
  pulses in the 20 cycles), and that the counter is never set.

| cases | what |
|---|---|
| 17 | offsets -8 to +8 mV in 1 mV steps: all within reach, no ERR |
| 2 | -10 mV and +10 mV, past either end: ERR at code 0 and at 63 |
| 8 | one code back: offsets that end the search at 0 (ERR), 1 (code 0, no ERR), 2, 31, 32, 33, 62 and 63 (ERR) |
| 2 | pulse rate: shortest PULSE interval 8.90 us (112.4 kHz, search ends at 63) and 5.04 us (198 kHz, search ends inside) with 40 ns pulses |
| 12 | each trial code's first pulse 50 ns before and 50 ns after its window's end |
| 19 | RST_N released at 16 phases of CLK, on the edge, and 1 ps either side of it |
| 8 | RST_N asserted after 1, 20, 34, 70, 136, 300, 453 and 460 cycles at 8 phases, then released: the sequence restarts cleanly |
| 7 | case 1: no pulse due at any code (counter never set; ERR at 0), the same with PULSE = fired OR HOLD, and five offsets with PULSE = fired OR HOLD (same codes as the correct comparator) |
| 10 | a DAC step that is not monotonic at each carry (bit b 1.6 LSB light, or bit b - 1 1.6 LSB heavy) |
| 24 | random front ends (fixed seed): Gm +-25%, LSB +-30%, C +-10%, swing +-15%, delay 30 to 100 ns, offsets -9 to +9 mV, random release phase |

**The reset test** (benches/logic/tb_reset.sv) clocks the logic with RST_N high and every register
unknown, then asserts RST_N between edges, and from then on samples all ten output bits at every
CLK edge (both) through two whole calibrations and a reset in mid-search: 24,100 samples.

Result of `benches/logic/run.sh` on rtl/tomeli_cal.sv (RTL): 109 cases, 57,769 checks,
`failures = 0`; `unknown_outputs = 0`.

The synthesised netlist was run through both tops once, with the yosys command above ending in
`write_verilog -noattr build/logic/gl/tomeli_cal_gl.v` and
`iverilog -g2012 -gno-specify -DNETLIST` with the kit's sg13g2_stdcell.v and sg13g2_udp.v (zero
delay; -DNETLIST leaves out the bench's probes of internal registers): 109 cases, 57,108 checks,
`failures = 0`, `unknown_outputs = 0`, on the 102-cell netlist above. This run is not part of
run.sh.

## Checks of the bench

- `benches/logic/mutants.sh` plants 17 bugs in copies of the RTL and runs the bench on each; all
  17 are caught: counter not cleared between windows (21,296 failed checks), cleared one cycle
  before the window ends (33,377), window of 65 (3,783) or 67 cycles (654), pre-hold one cycle
  short (108) or long (106), one hold cycle (1,827), no step back (2,277), no ERR at 63 (92), ERR
  before DONE (20, ERR shown from the final code on), decision inverted (40,662), a one-flop
  synchroniser (1,959, caught by the case-1 cases with PULSE = fired OR HOLD), release not
  synchronised (109), DONE not reset (52,770), counter running after DONE (3,380), the PULSE pin
  ungated (8,389) or gated by HOLD in place of DONE (8,352).
- tests/faults/logic_counter_not_cleared.patch, the planted fault of the sign-off (fails =
  spec:logic_bench): with it applied by `patch -p1` to a copy, run.sh prints `failures = 21296`.
- `benches/logic/test_figure.sh` runs figure.sh on the cases tests/cases/logic_fig_*.txt (a known
  figure among other lines, the right one of two names, and a missing, empty, garbled, negative,
  fractional, repeated or differently named line, and a missing log, all of which must fail):
  10 cases, 0 failed.

## Not covered here

- Timing of the gates (setup, hold, recovery of clr against PULSE): the flow (doc/flow.md).
- The whole power-up on transistors through the bit-5 window at the slow corner (R4): a recorded
  run, separate from this bench.
- The analog side of case 1: the hold bench.

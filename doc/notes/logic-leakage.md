# tomeli_cal asleep: leakage over the plan's 0.02 uA

Seen: the first RTL of tomeli_cal synthesised (doc/tomeli_cal.md's yosys command) to 134 cells,
25 of them sg13g2_dfrbpq_1. The sum of cell_leakage_power in the typical 1.2 V 25 C Liberty was
25.22 nW, 21.02 nA, against 0.02 uA for the logic asleep. That is `benches/logic/leakage.sh` on
the netlist of that RTL (git blob c61e1d32 of rtl/tomeli_cal.sv).

Cause: the flip-flops carried 12.76 nW (0.51 nW each). The kit has no cheaper flip-flop with
reset and none without it. Five of them held state that the other registers already hold: a
3-bit step counter (the step is known from D), and err_q (ERR fits in counts the step counter
never reaches). The logic carried 12.46 nW. The kit has no enable flip-flop, and the freeze of
every register once DONE put a feedback gate on each of the 25. The SAR update was written as
arithmetic (the trial bit as a shift of the step, the step back as a 6-bit subtraction).
Synthesised alone, the next code and at_end as functions of D and the flag came to 44 cells
(5.30 nW) as arithmetic, and 35 cells (3.37 nW) written bit by bit as in the new RTL. The two
are equal for all 128 inputs (a yosys miter with `sat -prove-asserts`).

Fix (rtl/tomeli_cal.sv; doc/tomeli_cal.md, "Registers"):
- no step register: the bit on trial is D's lowest set bit; D = 0 in the pre-hold, D[0] = 1 in
  the last step;
- the final code loads cnt with 1111e00 (e: ERR), past the 0 to 69 of a step, and counts two
  cycles to DONE. ERR is cnt[2] AND DONE, no err_q;
- only cnt stops once DONE (carry in NOT DONE). The other registers change only on counts that
  a stopped cnt no longer shows;
- the D update written bit by bit.

Result: 102 cells, 21 flip-flops, 19.68 nW, 16.40 nA typical (87.65 nW slow 125 C, 44.23 nW
fast -40 C). The logic bench still gives failures = 0 and unknown_outputs = 0. All 15 mutants
are caught; six of them were rewritten for the new RTL, each for the same bug.

A slip on the way: the first final counts were 11111e0 then 11111e1, with ERR = cnt[1] AND
DONE. cnt still counts on the edge where DONE rises, so at e = 0 it stopped at 1111110 and ERR
rose with no error (2,490 failed checks). The counts 1111e00, 1111e01, 1111e10 leave cnt[2]
alone.

Tried and not kept (same yosys command, typical sum):
- abc options: `-dont_use` of mux2, xor2 and xnor2: 16.55 nA, with the and/or/a21o/buf_1 cells
  as well: 16.92 nA; an area script (`dch -f; amap`): 16.20 nA with 111 cells. None is a
  clear gain, and each moves the estimate away from the flow's own synthesis.
- decoding LAST and CLOSE from three bits of cnt (the other counts can't occur): 16.95 nA; a
  down-counter: 16.78 nA. abc's result moves by about 0.5 nA with the shape of the RTL.
- DONE as clr AND NOT HOLD (no flip-flop): the two clear together on reset, so DONE and SHORT
  could glitch as reset begins. Not done.

The routed design is larger than the synthesised one. The flow adds port, fanout and hold
buffers, a clock tree and a second tie cell. On the run of doc/flow.md, leakage.sh on
6_final.v gives 130 cells, 23.84 nW, 19.86 nA. The same flow on a copy of flow/ with
`ABC_AREA = 1` and `DONT_BUFFER_PORTS = 1` appended to config.mk gave 135 cells, 19.18 nA,
with route_violations 0 and positive slacks. That is 0.7 nA less. It is not adopted here; the
flow stays as doc/flow.md describes it.

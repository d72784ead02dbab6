# tomeli_cal: the OpenROAD flow

The calibration logic (rtl/tomeli_cal.sv, doc/tomeli_cal.md) goes from RTL to a routed layout
through the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`, platform ihp-sg13g2), and the routed
design is then timed at the slow and the fast corner, one corner a session, with its extracted
parasitics and a 5% derate. `flow/run.sh` does both; it is the bench `flow` of
signoff/tomeli.toml (a command with no corner: the script runs the kit's corners itself).

## What flow/run.sh does

1. Copies rtl/tomeli_cal.sv and flow/{config.mk, tomeli_cal.sdc, pdn.tcl, make_tracks.tcl,
   fastroute.tcl, fill.tcl} to a work folder outside the sources: `$SIGNOFF_DIR` when set, else
   build/flow/run (ignored by git); the folder's design/, orfs/ and timing/ are emptied first.
2. Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<work>/design/config.mk WORK_HOME=<work>/orfs
   NUM_CORES=2 finish`: yosys (read_slang), floorplan, placement, clock tree, global and detailed
   routing, fillers, final report and GDS. Its output goes to <work>/flow.log; a failed step
   stops the script with exit 1 and the log's tail.
3. Times 6_final.odb with openroad (flow/sta.tcl), once per corner, each session loading that
   corner's Liberty alone: slow = sg13g2_stdcell_slow_1p08V_125C with the extracted RC x 1.1,
   fast = sg13g2_stdcell_fast_1p32V_m40C with RC x 0.9. Each session extracts the routed design
   with OpenRCX and the platform's rules (rcx_patterns.rules, the kit's only RC corner, so the
   corners are bracketed by scaling R, coupling C and ground C by +-10%), writes and reads the
   SPEF, reads flow/tomeli_cal.sdc, propagates the clocks, sets `set_timing_derate -early 0.95
   -late 1.05` and reports check_setup, the worst max and min path of every path group, and the
   pulse-width, slew, capacitance and fanout checks (<work>/timing/slow.rpt, fast.rpt).
4. flow/figures.py reads the reports and prints:

       route_violations = N       the larger of detailed routing's last count in 5_2_route.log
                                  and the markers in 5_route_drc.rpt
       setup_slack_slow_ns = X    worst max-path slack (setup, recovery, the RST_N bound), slow
       setup_slack_fast_ns = X    the same, fast
       hold_slack_slow_ns = X     worst min-path slack (hold, removal), slow
       hold_slack_fast_ns = X     the same, fast

   It exits 1 and prints no figure when a file is missing, routing did not complete, a count or
   slack can't be read (a slack whose sign disagrees with its MET/VIOLATED is unread), a report
   is of the other corner, a path type has no path, the report holds an error, or check_setup
   finds anything (unclocked registers, unconstrained endpoints, ports without delays).
   tests/flow/test_figures.py tests it (`python3 tests/flow/test_figures.py`): the two real
   reports and route log of a run on the RTL of 25 flip-flops (setup 6103.2485 / 6103.4565 ns,
   hold 0.3970 / 0.1355 ns, slow / fast) as known answers, negative slacks, the worst of two
   paths in both orders, the log's count against the report's markers both ways, and missing,
   empty, garbled, swapped and incomplete inputs, which must fail.

## Settings and why (flow/config.mk)

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source; read_slang is built into the installed yosys |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; the kit's slow 1.08 V 125 C and fast 1.32 V -40 C stdcell Liberty | the stock flow otherwise repairs at the typical corner alone |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired with a margin over the 0.05 ns hold uncertainty; the flow inserted two hold buffers after the clock tree |
| PDN_TCL (flow/pdn.tcl), CORE_MARGIN | Metal1 rails on the rows, TopMetal1 straps 2.2 um wide at 25.2 um pitch to the die edge as the supply pins; no ring; 3 um margin | the block is to sit inside the analog macro, whose grid feeds it; the platform's ring of two 5 um TopMetal bands needs its 17.5 um margin: with it the RTL of 25 flip-flops and these settings took a 101.2 um square die (10,250 um2, the same command on a copy with these two lines removed) against 72.2 um (5,219 um2); not rerun on the present RTL (62.7 um) |
| CORE_UTILIZATION, PLACE_DENSITY | 60%, 0.75 | small die; routes with no violation after four iterations |
| MAKE_TRACKS (flow/make_tracks.tcl) | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid (site 0.48 um, row 3.78 um) |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 on Metal2 to Metal5 | the setting that `signoff help closing` gives for this kit with the tracks above (not timed here against the platform's 0.05) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL (flow/fill.tcl) | sg13g2_fill_1, sg13g2_fill_2, placed before detailed routing | no decap cells; placed before detailed routing, the router sees them (0 violations in the run below); ORFS's own filler step after routing then finds no gap |
| NUM_CORES | 2 (run.sh) | independent of the machine's core count |

## Constraints (flow/tomeli_cal.sdc)

- CLK: 30,518 ns (32.768 kHz). PULSE: a clock of its own, 9,090 ns (110 kHz, the fastest pulse
  rate) with 40 ns high (the shortest pulse); it clocks the pulse flag. Clock uncertainty 0.2 ns
  for setup, 0.05 ns for hold.
- CLK and PULSE are asynchronous clock groups: the flag's clear is released, and the flag is read
  through the two-flop synchroniser, only while HOLD is high, when PULSE is quiet
  (doc/tomeli_cal.md).
- 5% derate, early and late, on cells and nets, in the SDC too, so that the flow repairs against
  the same timing the figures use.
- RST_N is asynchronous and synchronised inside (rst_q): input delay 0 against CLK, a bound of 20%
  of the CLK period (6,104 ns) with set_max_delay -ignore_clock_latency, and no hold check.
- Outputs SHORT, HOLD, D[5:0], DONE, ERR: output delay 20% of the CLK period (6,104 ns, max) and
  0 (min) against CLK, each loaded with 3.1 fF, one kit inverter's input (sg13g2_inv_1 A,
  2.70 / 2.87 / 3.06 fF in the slow / typical / fast Liberty).
- Inputs driven by sg13g2_buf_4.

## Figures of the last run

Command: `HOME= SIGNOFF_DIR=build/leak/flow flow/run.sh` from the project's root, on
rtl/tomeli_cal.sv of git blob 7001f090 (21 flip-flops, doc/tomeli_cal.md); 69 s on the wall
clock. View: the routed layout with its extracted parasitics (OpenRCX, RC x 1.1 at slow, x 0.9
at fast). Two runs of the same command gave the same figures.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 6103.2437 (RST_N to the release synchroniser, against its 6,104 ns bound) |
| setup_slack_fast_ns | 6103.4551 |
| hold_slack_slow_ns | 0.4539 (removal: rst_q[1] to seen_q[1]'s reset, CLK) |
| hold_slack_fast_ns | 0.1528 (the same) |

Other figures of the same run (timing/slow.rpt, fast.rpt; ORFS's logs and reports): worst
register-to-output setup slack 24,413.0 ns (slow), recovery 30,516.8 ns, hold 0.456 / 0.159 ns
(slow / fast, HOLD's register to itself); PULSE high 40.0 ns against 0.158 ns needed by the pulse
flag (slow); slew, capacitance and fanout limits met (D[0]'s flip-flop drives 8 inputs, the
limit). ORFS's own final report (both corners in one session, unscaled RC) gives worst hold
slack 0.15 ns and setup 6,103.24 ns.

| size | value |
|---|---|
| cells after synthesis (yosys, ORFS synth_stat) | 110 cells, 21 of them sg13g2_dfrbpq_1; 1,929 um2 |
| cells in the routed design, fillers aside | 130 (21 registers, 77 logic, 8 inverters, 5 clock buffers, 19 of ORFS's class timing-repair buffer: the flow inserted 1 input and 10 output buffers, 6 for fanout and 2 for hold); 2,059 um2 |
| fillers | 271, 913 um2 |
| die | 62.70 x 62.70 um = 3,931 um2 (core 56.16 x 52.92 um, 69% filled with cells) |
| wire | 2,536 um, Metal2 to Metal4 |

Checked once, on the layout of the RTL of 25 flip-flops, and not in the bench: the kit's KLayout
deck as ORFS runs it (`make ... drc` in the same work folder, sg13g2_minimal.lydrc) reports 13
items, all of them global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2), which
the macro's fill settles, not the block; no width, spacing or enclosure item. On a layout with the
platform's ring the deck gave density items only (15). Not run: LVS and gate-level simulation of
the routed netlist.

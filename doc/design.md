# Tomeli: block design record

One section a block: its ports, bias currents, budgets and results, in tables. Each figure names
the run that made it and says whether it comes from the schematic, the extracted layout or the
model. The netlists under spice/ keep only their titles and the reasons for their sizes beside the
devices; what used to stand in their headers is here.

## tomeli_bias

The bias mirror tree: the bench's 100 nA IBIAS into an NMOS reference, one 50 nA copy for each
block. Every current is a copy of IBIAS, so there is no self-biased loop and nothing needs a
start-up.

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | bias in | 100 nA from the bench (a source behind 1 Gohm) into the NMOS reference; the node sits at 0.24 to 0.34 V |
| ILVL | out | 50 nA sink (NMOS), pulled out of tomeli_integ's PMOS diode; works above about 0.3 V (sits at 0.64 to 1.03 V) |
| IGM | out | 50 nA source (PMOS) into tomeli_gm's reference NMOS diode; works below about VDD - 0.3 V (sits at 0.15 to 0.27 V) |
| ICMP | out | 50 nA source (PMOS) into tomeli_comp's NMOS diode |

How it works: self-cascode mirrors. Each unit is a long bottom device (NMOS 2u x 80u as eight
series 2u/10u, PMOS 2u x 40u as four series 2u/10u) under a wide 1 um cascode on the same gate
line; the cascode's lower VGS leaves the unit 0.18 to 0.28 V of VDS at every corner, the same in
reference and copies. The NMOS reference is two units at 100 nA under a cascode of twice the
width (gate line IBIAS); ILVL and an inner copy hang on it; the inner copy feeds the PMOS
reference (gate line PD, one VSG below VDD), from which IGM and ICMP are copied. The units sit at
gm/ID of about 16 /V: longer units match better but draw gate current from their gate line
(doc/notes/bias-copies.md). Each unit is a separate instance (its own mismatch draw).

Current: IBIAS 100 nA plus the inner branch 50 nA = 150 nA in the tree (block bench: 151.3 nA);
the three outputs (150 nA) are drawn in the blocks they feed. Budget 0.30 uA.

Results at tt, 1.2 V, 27 C, schematic, block bench benches/block/bias.sp (`benches/block/run.sh
bias`): IGM 50.23 nA, ICMP 50.23 nA, ILVL 50.45 nA, IBIAS node 0.295 V, tree current 151.3 nA.

Copies against IBIAS/2 in the loads they see in the front end (IGM and ICMP into 1u/8u NMOS diodes,
ILVL out of a 1u/4u PMOS diode), mean +- 3 sigma over 30 fixed-seed samples, schematic:
`signoff sim signoff/tomeli.toml bias_mm --corner tt,slow,fast --samples 30` (rows
bias_copies_igm, _icmp, _ilvl: within +-2%).

| copy | tt | slow | fast | status |
|---|---|---|---|---|
| IGM (%) | -2.47 / +2.15 | -2.36 / +2.61 | -2.70 / +1.38 | missed (pending, three attempts) |
| ICMP (%) | -2.64 / +2.37 | -2.55 / +2.84 | -2.87 / +1.60 | missed (pending, three attempts) |
| ILVL (%) | -1.57 / +1.45 | -1.64 / +1.62 | -1.41 / +1.27 | met |
| systematic IGM / ILVL, no mismatch (%) | -0.44 / -0.01 | -0.18 / +0.03 | -0.90 / -0.03 | |

The first cut (4u/10u units under stacked diode cascodes) gave 3 sigma of 6 to 9% and +3% at
fast (doc/attempts/bias_copies-1.md); the attempts are in doc/attempts/bias_copies-*.md.

Area (estimate): gate area about 990 um2 (NMOS units 640, PMOS units 240, cascodes 110), about
1,800 um2 with spacing; outside the drawn core.

Estimated wire loads: 20 fF on IBIAS (about 100 um from the macro's edge at 0.2 fF/um), 10 fF on
each of IGM, ICMP and ILVL (about 50 um between blocks), 5 fF on the PMOS gate line.

## tomeli_inswitch

Input-shorting switches of the transconductor (spice/tomeli_inswitch.sp), with the INP dummies.

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | the shunt's two ends, within 50 mV of VDD; they drive only MOS gates behind the switches (tomeli_gm's followers), so no DC flows through a switch |
| SHORT | in | 0 = metering (GN from INN), 1 = calibration (GN from INP: inputs shorted); a local inverter makes its complement |
| GP, GN | out | to tomeli_gm INP, INM |

PMOS switches, since the inputs sit at VDD: with the gate at 0 V, VSG is the whole supply less
the input drop. An always-on dummy from INP to GP and an always-off dummy on GP give both
inputs the same switch resistance, junctions and gate coupling in both modes. W/L = 1u/0.5u:
L = 0.5u for a small off current; the node behind is a follower's gate, so Ron times its
capacitance stays under 1 ns. No static current (leakage only).

Results, schematic, block bench benches/block/inswitch.sp (tt: `benches/block/run.sh inswitch`;
the other rows: the same deck with the kit's mos_ss or mos_ff models, the temperature and VDD
stated, INN and the GN source moved with VDD, plain ngspice; leakage = current into GN with GN
at INN and 50 mV across the off switch):

| condition | Ron (kohm) | leakage into GN (pA) | GN - INP with SHORT = 1 |
|---|---|---|---|
| tt, 27 C, 1.2 V | 7.16 | 14.8 (8.9 at 70 C) | 0 |
| ss, 0 C, 1.08 V | 8.25 | 3.3 | 0 |
| ff, 70 C, 1.08 V | 8.09 | 88.7 | 0 |
| ff, 70 C, 1.32 V | 6.61 | 35.6 | 0 |
| ff, 0 C, 1.32 V | 5.72 | 62.2 | 0 |

Targets: Ron <= 50 kohm at ss (met: 8.25 kohm); leakage <= 10 pA at 70 C: met at tt (8.9 pA),
missed at ff (35.6 pA at 1.32 V, 88.7 pA at 1.08 V; at ff, 70 C, 1.08 V the off switch XS2
carries 132 pA below threshold and the on switch's gate tunnelling takes 43 pA back). Its
effect: 89 pA through 8 kohm moves GN by 0.7 uV, 3 pA at the Gm's output. At 27 C the leakage
is mostly the on switch's gate tunnelling.

## tomeli_gm

Symmetric transconductor with a Krummenacher-linearised NMOS pair in strong inversion (R1),
spice/tomeli_gm.sp.

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INM | in | gates of the input followers (from tomeli_inswitch GP, GN), 0 to 50 mV below VDD |
| OUT | out | current into the integrator node VINT (0.30 to 0.75 V), cascoded on both sides |
| IGM | bias in | 50 nA sourced by tomeli_bias into the reference diode XMR; its gate is also the DAC's reference (R5) |

Sign: the current into OUT rises when V(INP) > V(INM).

How it works: NMOS source followers (4u/40u, weak inversion, 28 nA each) shift both inputs down
by about 0.3 V, so the pair's drains keep one PMOS VSG under VDD. The pair XMP/XMN (1u/40u, 112 nA
a side) is degenerated by the triode pair XKP/XKN (0.85u/40u, gate on its own side's input, from
its own side's source to the common tail). PMOS diode loads (6u/30u, two chains of four 3u/7.5u);
the P side is copied K = 5 times straight to OUT (sourcing), the N side K times into an NMOS
low-voltage cascode mirror (8u/40u) that sinks from OUT, with lv cascodes in weak inversion:
XCN2 12u/4u at the output and XCN1 24u/4u, in triode, on the input side. The PMOS copies (3u/15u, two 3u/7.5u in
series) are the loads' own units, so K is exact, and separate instances, so that each draws its
own mismatch. Cascode gates VCP and VCN come from replica stacks at 25 nA fed from IGM. Devices
longer than 10 um are series stacks of devices of at most 10 um.

Design equation: Gm = K * I_tail/2 * gm_eff, with gm_eff of one degenerated side about
gm/ID * I / (1 + gm/gds(triode)); K = 5 and I_tail = 225 nA give K*I_tail = 1.1 uA and
Gm = 3.97 uS at tt. The triode width sets Gm and, at W/L(triode) about W/L(pair)/1.2, the
compression at 50 mV.

Operating point, schematic, tt (1.2 V, 27 C), block bench benches/block/gm.sp
(`benches/block/run.sh gm`: IGM 50 nA, inputs at VDD, OUT at 0.5 V); gm/ID of a stack is the
whole stack's, from a copy of it held at its operating point and a 1 mV gate step:

| device | W/L (um) | I (nA) | gm/ID (1/V) | region |
|---|---|---|---|---|
| reference XMR | 1/8 | 50.0 | 23.3 | weak |
| tail unit XMT1 (of 4) | 1/8 | 55.1 | 22.9 | weak (DIBL: +10% on XMR) |
| follower XFP | 4/40 | 27.9 | 26.3 | weak |
| follower sink XFPS | 2/32 | 27.8 | 23.4 | weak |
| pair XMP | 1/40 | 110.0 | 11.2 | strong (R1: 8 to 12) |
| triode XKP | 0.85/40 | 110.1 | 5.5 | triode |
| PMOS load XLP | 6/30 | 109.9 | 14.6 | moderate |
| K copy XOP1 (of 5) | 3/15 | 109.3 | 14.5 | moderate |
| PMOS cascode XCP1 | 4/1 | 546 | 22.2 | weak |
| NMOS mirror XNM2 | 8/40 | 547 | 13.5 | moderate |
| NMOS cascode XCN2 | 12/4 | 546 | 27.5 | weak |

The XCN2 row is from a scratch copy of the bench whose copy of the cascode (xncas0) is 12u/4u;
benches/block/gm.sp itself still holds the 4u/2u copy. The same scratch run gives Gm 3.967 uS,
dev_pct -0.92 %, supply 1.428 uA and output resistance 0.55 / 0.68 Gohm (OUT 0.4 to 0.5 / 0.65 to
0.75 V) at tt.

The same bench with other models, temperatures and supplies (the deck with mos_ss or mos_ff,
.temp and vdd changed, plain ngspice): pair gm/ID 12.5 at ss 0 C 1.08 V, 9.7 at ff 70 C 1.32 V.

Offset (F1, doc/notes/gm-offset-f1.md): every device whose error reaches the input was sized for
it: follower sinks 64 um2 (weak inversion: their VT passes almost 1:1 to the input), followers
160 um2, loads 180 um2 (their error gains K*gm/Gm, about 2), K copies 45 um2 each, NMOS mirror
320 um2 (gain about 2 as well). An estimate (each device's VT shifted by 1 mV with alter, times
the kit's Pelgrom sigma; a scratch calculation at tt, OUT 0.52 V, not a bench) gives 5.6 nA
sigma at the output: the pair 2.6, follower sinks 2.5, NMOS mirror 2.4, loads 1.9, followers
1.8, K copies 1.7 and triode pair 1.6 nA.

Results, schematic, with the present cascodes (12u/4u, 24u/4u): nominal figures from one run, sigma,
3 sigma and the drift range over 30 fixed-seed mismatch samples (the core is inswitch + gm + dac
with the DAC at code 32; with the 4u/2u cascodes the fast corner gave -4.60 nA at OUT 0.52 V and
a drift of -1.84 to -0.76 nA):

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| Gm (uS), gm bench | 3.956 | 4.006 | 3.613 | 4 +-15% |
| gm50_dev_pct (%), gm bench | -0.89 | -1.19 | -0.42 | within +-2 (row +-10) |
| zero-input current at OUT 0.5 V (nA), gm bench | -0.07 | -0.66 | +1.18 | |
| core supply (uA), gm bench | 1.482 | 1.338 | 1.612 | Gm 1.70 |
| ioff at OUT 0.52 V, code 32 (nA), core_mm | -0.10 | -0.70 | +1.12 | |
| the same at the input (mV), core_mm | -0.03 | -0.17 | +0.31 | systematic 0.3 |
| ioff sigma, 30 samples (nA), core_mm | 5.26 | 5.28 | 4.97 | |
| ioff sigma at the input (mV), core_mm | 1.34 | 1.33 | 1.38 | 1 |
| core_ioff: mean -/+ 3 sigma (nA) | -16.00 / +15.57 | -16.71 / +15.00 | -13.83 / +15.98 | within +-25 (met) |
| core_reach: least margin_lsb | 18.85 | 18.97 | 19.40 | at least 2 (met) |
| drift_na over 10 C, 30 samples | -0.29 .. +0.28 | -0.29 .. +0.28 | -0.23 .. +0.45 | 0.3 at the worst sample |

The core_mm bench (benches/core_mm.sp, measurement benches/meas/core_mm.ctl, tests
tests/cases/core_mm_*.sp) holds the core with SHORT high and OUT at 0.52 V, the mean of the
static VRST (0.37 V) and VREF (0.67 V) at tt, with IGM 50 nA from a source behind 1 Gohm and the
code through kit inverters. It prints ioff_na (current into OUT at code 32), gm_us (SHORT low, a
50 uA load step through the 50 ohm shunt, 2.5 mV), ioff_mv = ioff_na / gm_us, lsb_na (code 32
to 33), drift_na (ioff at the higher temperature less ioff at the lower, 10 C apart: up from
the run's temperature, down from above 65 C, in the same run and mismatch draw) and margin_lsb =
min(31 + (ioff - 0.3 nA)/LSB, 31 - (ioff - 0.3 nA)/LSB) with the sample's own LSB (R10).

Commands (on the schematic core: a scratch copy of signoff/tomeli.toml without the core's layout
block): `signoff sim CONFIG core_mm gm --corner tt,slow,fast --samples 30 -j 3`, once the same as
`signoff sim signoff/tomeli.toml gm --corner C --samples 30 -j 3` and
`signoff sim signoff/tomeli.toml core_mm --corner C -j 3` (C = tt, slow, fast; the nominal
figures with `--samples 0`). Gm block supply at tt (block bench): 1.43 uA plus the 50 nA IGM,
1.48 uA against the 1.70 uA budget.

Output resistance, block bench (OUT swept at balance; same decks as above), with the first
cascodes (lv 4u/2u): 0.42 Gohm (OUT 0.4 to 0.5 V) and 0.53 Gohm (0.65 to 0.75 V) at tt; 0.46 /
0.18 Gohm at ss 0 C 1.08 V (the PMOS cascode runs out of room near 0.75 V at 1.08 V); 0.07 /
0.11 Gohm at ff 70 C 1.32 V, against a 1 Gohm target (doc/notes/gm-output-resistance.md,
doc/notes/gm-fast-drift.md). At fast the mirror sat at VDS 0.18 V, its knee (ro 2.9 Mohm; 9
Mohm at 0.22 V), under cascodes that gain about 26.

The cascodes now (doc/attempts/rel_error-3.md, rel_error-4.md): XCN2 12u/4u is in weak
inversion, so on the same VCN its source (the mirror's drain Q5) sits about 45 mV higher, 0.22 V
at fast; XCN1 24u/4u, twice its W/L and in triode, holds Q4 about 6 mV over Q5 there, which puts
the balance above mid-ramp and turns the stage's drift at mid-ramp slightly negative, where the
model's error at 50 uA is smallest. Core output current against OUT, code 32, inputs shorted
(plain ngspice with the kit's corner models, scratch deck; chord from VRST to VTH+ of the
corner, drift at mid-ramp from the corner's temperature 10 C inward):

| corner (ramp) | chord (nS) | I(T+-10) - I(T) at mid (nA) | I(VRST) - I(mid) (nA) | 4u/2u cascodes: chord, drift, I(VRST) - I(mid) |
|---|---|---|---|---|
| fast (ff, 1.32 V, 70 C; 0.30 to 0.57 V) | -4.49 | -0.25 | +0.80 | -14.93, +0.98, +2.29 |
| ff, 1.08 V, 70 C (0.27 to 0.54 V) | -6.44 | -0.24 | +1.32 | -16.40, +0.88, +2.66 |
| tt (1.2 V, 27 C; 0.37 to 0.67 V) | -1.85 | +0.07 | +0.31 | -2.28, -0.07, +0.37 |
| slow (ss, 1.08 V, 0 C; 0.426 to 0.747 V) | -2.68 | +0.06 | +0.27 | -3.09, -0.01, +0.34 |

Output compliance (vds - vdss of the kit's model at VRST, same sweep): the output cascode XCN2
has -47 mV at fast (0.30 V), -70 mV at ff 70 C 1.08 V (0.27 V, F3), -20 mV at tt (0.37 V) and
-2 mV at slow (0.426 V); the mirror's top unit -6, -12, +80 and +145 mV. With the 4u/2u
cascodes the edge lay in the mirror instead (XCN2 -5, -30, +27, +51 mV; mirror -51, -53, +30,
+91 mV). The first part of the ramp at fast and at ff 1.08 V thus runs with the cascode short of
saturation, with the current 0.8 and 1.3 nA over its mid-ramp value (2.3 and 2.7 nA before). At
slow's top (0.747 V) the NMOS side keeps +313 mV; the PMOS cascode XCP1 is at -95 mV there.

Drawn: layout/gm.py draws tomeli_gmsw, this block with tomeli_inswitch, as one half of the
core (layout/tomeli_core.py places it under the DAC, as wide as the DAC). Four rows of device
arrays (kit.py), from the bottom: the PMOS loads at the ends of their row with the K copies of
both sides interleaved between them (P N N P P N N P P N), the cascode bias mirror and the SHORT
inverter's PMOS; the pair and triode pair in a common-centroid row, two 10 um units a column (P
halves outside, N halves inside, dummies at the ends), the BR replica, the followers side by side
and the NMOS mirror (input halves outside, output inside); the IGM mirror, the VCN replica, the
SHORT inverter and the NMOS cascodes (XCN1 as two 8.5u/4u halves on either side of XCN2, a
substrate tie at the array's right end); the
input switches (GP's dummies mirrored against GN's switches) and the PMOS cascodes. Pins on
metal4 at the top edge. 74.9 x 63.7 um = 4,773 um2 (`$PYTHON_EXE layout/gm.py`; three rows and 74.9 x 57.9 um
with the 4u/2u cascodes); DRC clean and LVS matched for the cell alone (a scratch
configuration, kind analog, the three corners, with a netlist that wraps the two subcircuits:
`signoff run CONFIG --only drc,lvs`) and for the whole core drawn by layout/tomeli_core.py (the
same, cell tomeli_core with spice/tomeli_core.sp). Failed attempts:
doc/notes/gm-layout-first-drc.md, doc/notes/gm-layout-compact.md.

Extracted, with the 4u/2u cascodes (the whole core drawn by layout/tomeli_core.py with this half, 75.2 x 163.9 um,
extracted by signoff with capacitance, in a scratch configuration of kind analog that adds the
gm and core_mm benches and the spice options of signoff/tomeli.toml: `signoff sim CONFIG gm
--corner C`): Gm 3.973 / 4.021 / 3.665 uS, gm50_dev_pct -0.93 / -1.24 / -0.62 % and ioff -0.58 /
-0.60 / -4.34 nA at tt / slow / fast; core_mm at tt (`signoff sim CONFIG core_mm --corner tt -j 3`)
ioff sigma 6.37 nA over 30 samples (mean -/+ 3 sigma -18.87 / +19.36 nA) and 5.45 nA over 100
(`--samples 100`: -16.72 / +15.96 nA), against 5.21 nA for the schematic over 30 samples; slow and
fast not run on this drawing. The previous drawing (69.4 x 72.4 um, four rows) gave Gm
3.976 / 4.020 / 3.663 uS and gm50_dev_pct -0.99 / -1.22 / -0.58 %, and on core_mm over 30 samples
(`signoff sim CONFIG core_mm --corner C -j 3`) ioff sigma 4.96 nA at tt and 4.74 nA at fast,
mean -/+ 3 sigma -15.74 / +14.04 nA (tt) and -18.76 / +9.69 nA (fast). Slow was not run on the
extracted core's samples.

Extracted, with the present cascodes (the core 75.2 x 163.4 um = 12,291 um2, `make layout`, DRC
clean and LVS matched by `signoff run signoff/core.toml --only drc,lvs -j 3`): the error model
over 30 samples (`signoff sim CONFIG model --corner C --samples 30 -j 3`, CONFIG a scratch copy
of signoff/tomeli.toml on a scratch copy of the project with the same spice/ and layout/) gives
residual 1.38 to 3.02 / 1.38 to 2.58 / 1.44 to 2.69 nA, err_pct 5.10 to 13.10 / 5.00 to 10.24 /
2.83 to 9.85 %, gout -4.48 to -3.42 / -1.88 to -1.67 / -2.45 to -1.65 nS and drift -1.06 to
+0.64 / -0.57 to +0.56 / -0.42 to +0.56 nA at fast / tt / slow. At fast one sample of 30 misses
rel_error (13.10 %, code 41, drift +0.64 nA; doc/attempts/rel_error-4.md).
That was before the DAC's units grew and NB took a cascode and level shift, VREF's resistor
moved to rhigh and the comparator's switch to a transmission gate. With all of these, in the
sign-off run (`signoff run signoff/tomeli.toml -j 6`, the core 75.7 x 185.7 um = 14,057 um2):
residual 1.10 to 2.72 / 1.30 to 2.75 / 1.52 to 2.59 nA, err_pct 3.83 to 10.29 / 3.20 to 7.31 /
2.54 to 7.24 %, gout -5.30 to -3.92 / -1.93 to -1.67 / -4.15 to -2.07 nS and drift -0.71 to
+0.24 / -0.50 to +0.32 / -0.30 to +0.49 nA at fast / tt / slow (doc/attempts/rel_error-6.md).
With the cascode bias and swing of doc/notes/ramp-top-slow.md and XCN1 17u the core measured
75.7 x 186.2 um (commit 6a35774); with XCN1 written as its two drawn halves and the core's XRG
(doc/notes/gm-xcn1-halves.md, doc/notes/dac-lsb-follows-gm.md; the core 75.2 x 190.5 um =
14,329 um2), the same run gives the figures of README.md.

Cascode bias and XCN1 now (doc/notes/ramp-top-slow.md, doc/attempts/gm-drift-1.md): VCP comes
from one PMOS diode in strong inversion (XBP1-XBP2, 0.15u/20u at 25 nA; XBS3-XBS2 its copy for
VCN's 25 nA), so that the K copies sit at vdss + about 40 mV at every corner: mirror VSD 0.188 /
0.207 / 0.221 / 0.227 V at ss 0 C 1.08 V / tt / ff 70 C 1.08 V / fast (was 0.341 / 0.288 / 0.214
/ 0.216 V). The Gm's incremental output conductance passes 5 nS at OUT 0.816 V at ss (VDD -
0.264 V; was 0.703 V); from 0.55 to 0.74 V the Gm loses 0.31 nA there, linear (about 1.6 nS),
against 0.6 to 1.3 nA of compression before. XCN1 17u/4u (was 24u/4u) centres the stage's drift
at fast. Figures: scratch dc sweeps of the schematic core (inswitch, gm, dac; inputs shorted;
plain ngspice, kit corner models), not the extracted core. The error model on the extracted
core of this netlist, fast corner, 30 samples (`signoff run signoff/tomeli.toml` on the netlists of
commit 6a35774): residual 1.40 to 2.66 nA, rel_error 2.73 to 10.46 %, drift -0.14 to +0.82 nA,
gout -5.98 to -4.30 nS, q 1.65 to 2.24 nC (100 uA) and 1.94 to 2.61 nC (1 mA), reach 9.09 to
10.09 mV; at slow gout -1.82 to -1.55 nS (-4.15 to -2.07 before). The VCN single-diode variant
was tried and not kept (doc/notes/ramp-top-slow.md). Design review of this change
(doc/design_review.rst, V1 to V9): the search on measured ramps is now in the model and the
benches' trim; the +3 sigma headroom at slow, F3 at ff 70 C 1.08 V and the boost line are
answered in tomeli_integ below.

## tomeli_dac

Six-bit trim DAC for the integrator's zero-input residual. It sources a fixed 32 LSB into OUT
and sinks code x LSB through binary-weighted NMOS unit sinks, so the net current into OUT is
(32 - code) x LSB: code 32 gives zero, code 0 gives +32 LSB, code 63 gives -31 LSB. All its
currents come from the gate of the Gm's reference diode (IREF), so the LSB follows the Gm's tail
current (R5): LSB = IGM x (0.55 / 48) x exp(IGM R / n UT), R the core's XRG (0.63 Mohm, about 32
mV at 50 nA); the last factor, with MA's narrow-width effect, is about 1.95 at tt. The exponential
makes the LSB fall with temperature, as the Gm does (doc/notes/dac-lsb-follows-gm.md).

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| OUT | out | integrator node VINT, 0.30 to 0.75 V |
| D0..D5 | in | static code at VDD level (D0 = 1 LSB .. D5 = 32 LSB), gate loads only |
| IREF | bias in | the core's IGM node: the gate of the Gm's reference NMOS diode (W=1u L=8u, IGM 50 nA) plus IGM x R over the core's XRG; only gates connect to it |

How it works. Reference: MA (six series W=0.55u L=8u on IREF, 8 LSB) into the PMOS diode PA (two
units); PB (one unit, cascoded) gives 4 LSB into NB, four unit sinks whose gate VBN biases every unit.
Three of NB's units sit under a cascode on VCN, as the bits' units do, so they work at the sinks'
own VDS; the fourth is a diode on VBN, and a level shift (tomeli_dac_shift, twenty series
W=0.15u L=4u on NBT, about 1 LSB) runs from the cascode's drain NBT down to VBN, 0.14 V at ff,
70 C and 0.34 V at ss, 0 C, so that the cascode keeps about 3 UT. A plain diode at VDS = VGS sat
under 3 UT at ff, 70 C, short of saturation, and its copies rose 2.2 %/10 C with it
(doc/notes/dac-diode-tempco.md). Source: NC (four units on VBN at the sinks' drain level) into the PMOS diode
P2, copied eight times (32 LSB) through a PMOS cascode; taken from VBN, so that the units' gate
current on VBN and any error of MA or PB move source and sinks alike
(doc/notes/dac-gate-current.md).
Sinks: 63 unit sinks (eight series W=0.75u L=10u, 60 um2, weak inversion), separate instances,
1 to 32 a bit, each bit through a T-switch (two NMOS on D, the midpoint pulled to VDD when off:
the upper device sees VGS = -0.5 V) and an NMOS cascode. Cascode levels: self-cascodes in weak
inversion, about 5 UT from each rail at any VT (doc/notes/dac-hot-fast-lsb.md,
doc/notes/dac-self-cascode.md). No self-biased loop: every current follows from IREF.

Sizes and their reasons (the netlist carries only short labels; these are the derivations):

| device | size | reason |
|---|---|---|
| unit sink | eight series W=0.75u L=10u on one gate, W/L 1/107, 60 um2 | 10 nA per square at 1.1 nA: weak inversion, where series gates act as one long device; 60 um2 for the 31 -> 32 carry (45 um2 gave a carry sigma of 0.163 LSB at 0 C and one sample in 30 past 0.5 LSB, doc/attempts/dac_dnl-3.md) |
| MA | six series W=0.55u L=8u on IREF | the reference diode's L = 8u: 50 nA x 0.55 / 6 = 4.6 nA at the diode's own gate, about 8.9 nA (8 LSB) with XRG's IGM x R on top; in weak inversion, so the exponential holds; W = 0.55u for 8 LSB with that lift, so that the DAC's supply stays under 0.07 uA; only gates on IREF |
| PA | two units W=1u L=10u, PMOS diode at 8 LSB | 45 nA per square: weak inversion (PMOS gm/ID = 10 needs about 1.5 uA per square); two units of PB so that the ratio is set by count, not by a stack |
| PB | one unit W=1u L=10u | half of PA: 4 LSB; cascoded (xcpb on VCP) so that its VSD, and the LSB, do not move with VDD; a stack of two (the earlier PB) moved the LSB with temperature at fast |
| NB | three units under a cascode on VCN, one unit as a diode on VBN | the three sit at the sinks' own VDS: a plain diode at VDS = VGS is under 3 UT at ff, 70 C, and its copies then rose 2 %/10 C (doc/notes/dac-diode-tempco.md); the diode unit carries the level shift's current |
| level shift | twenty series W=0.15u L=4u, W/L 1/533 | about 1 LSB in deep weak inversion: VBN = NBT - VGS(shift), 0.13 V at ff, 70 C, so that NB's cascode keeps about 3 UT |
| NC | four units on VBN under a cascode m=4 on VCN | the source is 8 x NC = 32 units as VBN sets them: the gate current of the units on VBN (tenths of a nA, from their long channels) and any MA or PB error move source and sinks alike, and code 32 stays at zero; costs 4.4 nA and 180 um2 |
| P2 | W=2u L=10u, PMOS diode at 4 LSB | 21 nA per square, weak inversion |
| source | eight copies of P2, 20 um2 each | about 1.5 % each (2.2 mV um / sqrt(20 um2) times gm/ID); the source never switches, so its mismatch is one fixed offset that the start-up search cancels: eight devices of 4 units rather than 32 separate units, to save area |
| source cascode | 32 copies of W=0.15u L=2u | 1.04 nA each, the density of its replica xcpr |
| VCN's level VM | self-cascode: bottom one unit (S1 = 1/107), top W=7.5u L=10u (S2 = 3/4) | VM must keep the sinks saturated (over 4 UT) at every corner yet leave the cascodes 0.15 V at OUT = 0.3 V; a level that tracks VT cannot do both (a unit's VGS spans 0.15 to 0.26 V over the corners). Both devices in L = 10u segments (same VT); the replica's current I2 also flows in the bottom device, so in weak inversion VM = UT ln(1 + (S2/S1)(1 + I2/I1)) = UT ln 162, about 5 UT |
| PC, PD | two series W=0.5u L=10u each | 1/8 of PA's W/L: about 1.2 LSB each (narrow-width effect); bias only |
| xcn | one sink cascode (W=0.15u L=4u) as a diode at about 1 LSB | so the real cascodes' sources, the sinks' drains, sit at VM |
| VCP's level ZR | self-cascode: top W=2u L=10u (S2 = 1/5), bottom five series W=0.15u L=10u (S1 = 1/333); replica xcpr, one source cascode unit as a diode | VDD - about 5 UT, the same scheme as VM |
| xne, xnf | six series W=0.15u L=10u on IREF, about 4 nA each (IREF sits IGM x R over the diode's gate) | fed from IREF, not from VBN, so that no loop through PB's cascode exists (no zero-current state) |
| T-switch | two NMOS W=0.15u L=0.13u on D, PMOS pull-up W=0.15u L=1u at the midpoint | off, the midpoint is pulled to VDD, so the upper device sees VGS = -0.5 V (a plain switch at VGS = 0 leaks about 1 pA); the sink gates stay on VBN |

Budgets (architecture sections 3 and 5, R5, R12): LSB = Gm x 0.26 mV (1.04 nA at 4 uS); reach
of 31 LSB at least 8 mV input-referred at every corner, so LSB >= 0.258 mV x Gm; DNL <= 0.5 LSB at
3 sigma on the 31 -> 32 carry (unit gate area >= 30 um2 in weak inversion, separate instances);
supply 0.07 uA.

Nominal results of the netlist before the sink reference and the 60 um2 units (commit 90b2cb0;
not repeated for the present netlist, whose block-bench figures follow below), schematic, from
the mismatch bench with no samples (benches/dac_mm.sp: the DAC
alone, OUT held at 0.52 V, the mean of the static VRST 0.37 V and VREF 0.67 V; IREF from a kit
NMOS diode W=1u L=8u fed 50 nA by a source behind 1 Gohm; the code through sg13g2_inv_1), run by
`signoff sim signoff/tomeli.toml dac_mm --corner C`:

| corner | lsb_na | bit0_na | bit5_na | dnl_31_32_lsb | dnl_worst_lsb | i_code0_na | i_code32_na | i_code63_na | reach 31 LSB / Gm |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 1.106 | 1.094 | 35.21 | 0.003 | 0.010 | 35.18 | -0.029 | -34.47 | 8.6 mV at 3.97 uS |
| slow (ss, 1.08 V, 0 C) | 1.069 | 1.064 | 34.13 | -0.001 | 0.005 | 34.02 | -0.114 | -33.30 | 8.1 mV at 4.07 uS |
| fast (ff, 1.32 V, 70 C) | 1.206 | 1.143 | 38.18 | 0.129 | 0.129 | 38.31 | 0.132 | -37.68 | 10.6 mV at 3.53 uS |

The reach is 31 nominal LSB over the Gm of the gm bench at code 32 (schematic, `signoff sim
signoff/tomeli.toml gm --corner C`, as run for tomeli_gm). At fast, bit 0 is 5 % short: its one
unit sits in triode when off and draws more gate current on VBN than when on.

Mismatch, schematic DAC (benches/dac_mm.sp), 30 fixed-seed samples a corner, from CI's `signoff run
signoff/tomeli.toml` of commit adbf4b5 (rows dac_dnl, dac_dnl_worst, dac_monotonic, dac_lsb):

| corner | dnl_31_32_lsb min..max | dnl_worst_lsb max | monotonic | lsb_na min..max |
|---|---|---|---|---|
| tt | -0.256..+0.182 | 0.256 | 1 in all | 0.977..1.152 |
| slow | -0.288..+0.181 | 0.288, and 27.78 at sample 27 (no dc solution, doc/notes/dac-mm-false-op.md) | 1 in all | 0.922..1.108 |
| fast | -0.095..+0.347 | 0.347 | 1 in all | 1.001..1.149 |

The rows are met at every corner but dac_dnl_worst at slow sample 27, listed in signoff/pending (limits: dac_dnl +-0.5 LSB, dac_dnl_worst 0.5 LSB,
dac_monotonic 1, dac_lsb 0.8 to 1.3 nA). The first units (30 um2) missed dac_dnl at slow
(doc/attempts/dac_dnl-1.md); the 45 um2 units (doc/attempts/dac_dnl-2.md) had a carry sigma of
0.163 LSB at slow, one sample in 30 at -0.545 LSB on the draws of the present layout; these are
the 60 um2 units (doc/attempts/dac_dnl-3.md). The LSB's spread (4 % sigma) is mostly the bench's
reference diode (8 um2, as the Gm's XMR), which in the core moves the Gm's tail too.

Output resistance, leakage and supply: the block bench benches/block/dac.sp (`benches/block/run.sh
dac`, plain ngspice, tt models, OUT at 0.5 V, IGM 50 nA ideal), schematic:

| figure | value | target |
|---|---|---|
| lsb_na, (I(0) - I(63)) / 63 | 1.126 | about 1.04 |
| i_code31 / i_code32 / i_code33 (nA) | 1.029 / -0.101 / -1.226 | |
| dnl_31_32_lsb, dnl_32_33_lsb (systematic) | 0.004, -0.001 | |
| single bits against code 0 (LSB) | 0.990, 1.981, 3.964, 7.935, 15.89, 31.85 | |
| rout, worst of codes 0 31 32 33 63 at OUT 0.30 .. 0.75 V | 8.04 Gohm (code 63) | 3 Gohm |
| leakage of the six off bits at code 0 | 0.13 pA, 0.53 pA at 70 C | |
| LSB at IGM 40 / 60 nA, ratio | 0.902 / 1.349 nA, 1.495 | 1.5 |
| transient step 31 -> 32 through the inverters | 1.129 nA | |
| supply at code 32 (transient) | 0.061 uA | 0.07 uA |

The LSB here (ideal 50 nA into the diode, OUT 0.5 V) is 2 % above the mismatch bench's, whose
1 Gohm beside IGM and OUT at 0.52 V take a little. The table is the netlist before the sink
reference and the 60 um2 units. On the present netlist (XRG's copy between the 50 nA and the
diode) the same bench gives at tt: lsb_na 1.118, i_code32 -0.065 nA, dnl_31_32 0.003 LSB, rout
10.7 Gohm (code 63), leakage 0.12 / 0.52 pA, LSB ratio 60 / 40 nA 1.79 (the exponential adds to
the proportion), supply 0.064 uA; and at ff, 70 C, 1.32 V (`benches/block/run.sh dac ff 1.32
70`): rout 3.58 Gohm (code 63), lsb_na 1.111, supply 0.071 uA (transient, code 32). Its LSB at
IGM 40 nA there, 0.396 nA, is an operating point that a fresh op of the same circuit does not give
(0.839 nA; 1.414 nA at 60 nA, ratio 1.69; scratch deck, dc op from the default homotopy): one
more of the DAC's ngspice states of signoff/pending dac-second-op.

LSB over temperature (scratch deck of doc/notes/dac-lsb-follows-gm.md: the DAC alone, 50 nA
through a copy of XRG into the W=1u L=8u diode, OUT 0.5 V, codes 0 and 63, dc op at T and T +
10 C, schematic): -0.54 %/10 C at ff, 1.32 V, 60 to 70 C; -1.16 at tt, 17 to 27 C; -1.05 at ss,
1.08 V, 0 to 10 C. The Gm falls about 3 %/10 C (3.2 at fast), so the drift that the model reads
still grows with the calibrated code's distance from 32, most at fast.

Sizes (gate area about 4,800 um2 in all): unit sinks 60 um2 each, 3,780 um2 for the 63 sinks,
540 for NB, NC and the self-cascode's unit; the level shift 12; PMOS 280; MA 26; the self-cascode's top 75;
cascodes, switches and bias stacks about 100.

Layout (layout/dac.py, cell tomeli_dac, built by `make layout` within tomeli_core): 75.2 x 118.1
um = 8,879 um2 (the cell's box from layout/dac.py). The 71 units on VBN (63 sinks, NB, NC) are
one array of vertical diffusion columns under eight shared poly bars, each bit's units in mirror
pairs about the centre (bit 0's one unit next to it, NB's diode unit opposite it), a dummy column
with its gate, ends and body on VSS at each side, substrate ties at both sides and in the
centre; below it the NMOS cascodes and the switches, NB's three cascodes and the level shift
(twenty 4 um columns in series, in this band because the band of 10 um devices was already the
widest); above it a band of everything 10 um long (PMOS sources, the bias stacks, each one
column a segment joined in series; PA's four units and PB drawn as PA PA PB PA PA columns) and a band of the PMOS cascodes and of the pull-ups, each over
its switch; metal1 stubs, metal2 tracks, metal3 spines; the ports on metal4 over a via at the top
of their spines, at the top edge. The plan's 5,000 um2 is not reached: with the 30 um2 units an
earlier plan gave 6,380 um2, the 45 um2 units widened the unit array from 57 to 75 um, and the
60 um2 units made it 21 um taller.

The whole core (layout/tomeli_core.py: the DAC below, the Gm half of layout/gm.py mirrored above
it so that both halves' pins face the gap between them, where metal4 risers and metal5 buses join
the rails, OUT and IGM, and XRG lies) measures 75.2 x 190.5 um = 14,329 um2 against the 10,000 um2 goal (`make
layout`); `signoff run signoff/core.toml --only drc,lvs` gives zero DRC errors and an LVS
match. The kit's LU.a and LU.b decks pass a whole diffusion region if any part of it is within 20
um of a tie; layout/latchup.py (run by `make test` on a copy drawn in build/test/) measures every
part: the worst P+Activ in NWell is 18.285 um from an NWell tie (LU.a), the worst N+Activ outside
NWell 18.876 um from a substrate tie (LU.b), both under 20 um (doc/notes/gm-cascode-substrate-tie.md).
The figures of the whole `signoff run signoff/core.toml` are those of README.md. Picture:
doc/tomeli_core.png (`make png`).

## tomeli_core

The drawn core: tomeli_inswitch, tomeli_gm and tomeli_dac.

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | the shunt's supply end and load end (within 50 mV of VDD) |
| SHORT | in | 1 = inputs shorted for calibration |
| D0..D5 | in | DAC code (D5 = MSB), static while metering |
| OUT | out | current into the integrator node VINT |
| IGM | bias in | 50 nA from tomeli_bias through XRG into the Gm's reference diode; XRG's top is the DAC's reference, so the LSB follows the Gm's tail current (R5) |

Net current into OUT at zero input: Gm*Vos + (32 - code)*LSB + leakage; the code rises, the
residual falls. XRG (rppd w=0.5u l=70u b=16, 0.63 Mohm) lifts the DAC's reference IGM x R (about
32 mV) above the Gm's diode: the LSB carries exp(IGM R / n UT) and falls with temperature, as
Gm x Vos does, so the residual that a die's offset leaves moves less over 10 C (row
rel_error_offset; doc/notes/dac-lsb-follows-gm.md).

Drawn: `make layout` runs layout/tomeli_core.py (klayout.db), which places tomeli_dac
(layout/dac.py) below tomeli_gmsw (layout/gm.py: tomeli_inswitch and tomeli_gm), joins VDD, VSS,
OUT and IGM over the gap on metal4 and metal5, draws XRG in the gap (17 segments of 70 um across
the core, over the halves' channels but clear of their devices), and labels every port on metal in
the top cell; build/gds/tomeli_core.gds is not committed. Drawn size 75.2 x 190.5 um = 14,329 um2
against the 10,000 um2 goal (missed, signoff/pending); `signoff run signoff/core.toml` checks DRC, LVS, the
extraction (C only), core_gm_linearity on the extraction and the planted layout fault
(tests/faults/dac_bit0_on_bit1.patch, bit 0's unit wired to bit 1, caught by LVS); its figures
are in README.md.
Picture: doc/tomeli_core.png (`make png`).

## tomeli_integ

Integrating capacitor, reset switch, reset level VRST (boosted while RST is high) and the
comparator's threshold level VREF = VRST + dV from a branch of its own (R2, R6, R11).

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINT | in/out | integrator node: Gm and DAC currents in, comparator gate out |
| RST | in | reset, from tomeli_comp (50 to 100 ns pulses; held high during HOLD) |
| ILVL | bias in | tomeli_bias sinks 50 nA out of this port (PMOS diode XP0) |
| VREF | out | comparator threshold level, high impedance (a gate only) |

How it works: VRST is the source of PMOS "level" units (gate and drain at VSS), whose output
conductance is gm + gmb = ID/UT in weak inversion, so the level is set by the current per unit.
Idle: one unit on 50 nA. While RST is high 74 more units are switched in at their drains, with
their current from XPB, so the current per unit, and the level, stay about the same while the
time constant with 2 pF falls to about 17 ns (R2). The VREF branch runs 100 nA through a 2.96 Mohm
rhigh on a 2-unit replica of the level, so dV = 100 nA x R and VREF follows the level over process
and temperature; rhigh's -2300 ppm/K is near the Gm's own -2.8 %/10 C, so the charge per pulse,
C dV / (Gm R_shunt), stays nearly flat over temperature (doc/attempts/rel_error-6.md). XPB's gate hangs on its own node behind a triode PMOS (about 2.5 Mohm) and a 200
um2 MOS decap, so that its switching kick stays off ILVL and VREF (doc/notes/integ-boost-kick.md).

Bias: ILVL 50 nA is the only reference. Static branches 0.20 uA with RST low (XP0 50 nA, VREF
branch 100 nA, idle level 50 nA); the boost adds about 3.75 uA while RST is high.

Results at tt, 1.2 V, 27 C, schematic, from the block bench benches/block/integ.sp
(`benches/block/run.sh integ`, plain ngspice, the kit's tt models, step control chgtol=1e-16
trtol=1 rshunt=1e12):

| figure | value | target |
|---|---|---|
| static VRST | 0.3718 V | about 0.35 V |
| VREF | 0.6687 V | |
| dV = VREF - VRST | 0.2969 V | about 0.30 V |
| VINT at switch opening less static VRST, 200 nA ramp | +1.06 mV | within 1 mV (just missed) |
| the same, 20 nA ramp | -0.18 mV | within 1 mV |
| boost current | 3.95 uA (3.75 boost + 0.2 static) | |
| time constant with 2 pF | about 17 ns | at most 20 ns |
| static supply (RST low, with ILVL) | 0.201 uA | |
| average supply at a 3 us period | 0.306 uA | 0.25 uA with the boost (missed: level-current in signoff/pending) |

Corners (same block bench, before the step-control options were set and with the rppd resistor
of commit 90b2cb0; MOS corner, temperature and supply as stated; res and cap as stated),
schematic:

| corner | VRST (V) | VREF (V) | dV (V) | VINT at opening, 200 nA / 20 nA (mV) |
|---|---|---|---|---|
| tt, 27 C, 1.2 V, res typ | 0.372 | 0.669 | 0.297 | +0.93 / -0.33 |
| ss, 0 C, 1.08 V, res typ | 0.425 | 0.719 | 0.293 | +2.69 / +1.46 |
| ff, 70 C, 1.32 V, res typ | 0.300 | 0.602 | 0.301 | +1.30 / -0.04 |
| slow: ss, 0 C, 1.08 V, res and cap wcs | 0.425 | 0.748 | 0.322 (+8.4%) | |
| fast: ff, 70 C, 1.32 V, res and cap bcs | 0.300 | 0.572 | 0.272 (-8.5%) | |

With the rppd, dV moved +0.02 %/K, so the charge per pulse took the Gm's whole temperature
coefficient, about 3 % over the 10 C of rel_error (signoff/pending q-tempco then). With rhigh
(`benches/block/run.sh integ`, `benches/block/run.sh integ ss 1.08 0`, `benches/block/run.sh
integ ff 1.32 70`; the last two with res and cap wcs and bcs, schematic) dV is 0.2969 V at tt,
0.3888 V at slow (ss, 1.08 V, 0 C, wcs: +31 %) and 0.2031 V at fast (ff, 1.32 V, 70 C, bcs: -32
%): rhigh's sheet spreads +-25 % at the corners and its coefficient adds 6 to 10 % at the ends of
the temperature range, so R11's +-15 % spread is missed (signoff/pending q-spread); the two-point
fit takes the spread, not a drift. At slow the ramp's top rises to about 0.81 V. Open concerns: the level is one PMOS VSG and carries its
VT spread, so VRST sits at 0.30 V at fast and 0.27 V at ff, 70 C, 1.08 V (F3, doc/crossings.md);
after each reset the idle VRST dips by up to 110 mV and recovers in about 3 us, harmless while
the switch is open (signoff/pending: vrst-dip).

Area (estimate): 2 pF capacitor 1,330 um2, VREF decap 324 um2, rhigh 2.96 Mohm about 900 um2
(twenty 45 um segments of 0.5 um at about 1 um pitch), MOS about 400 um2; with the rppd the
resistor took about 3,900 um2.

Swing and capacitor now (doc/notes/ramp-top-slow.md): rhigh 17 x 45 um (about 2.5 Mohm, dV x 0.85),
C 2 x 28 um plates (2.35 pF, x 1.18), so Q = C dV / (Gm Rsh) stays; 95 boost units on XPB m=8
(4.8 uA while RST is high at tt, about 50 nA a unit), reset switches 4.7u; the VREF mirror XP0 / XPR1 /
XPS 2u/8u (VREF sigma 8.8 -> 4.0 mV at slow, comp_mm, 30 samples, with dV x 0.72). dV's
temperature coefficient is rhigh's, unchanged. The plan's dV of about 0.30 V is now about 0.25 V
at tt: the ramp's top at slow sets it. A variant with dV x 0.72 and 2.79 pF (VDD - VTH+ = 0.334 V
at + 3 sigma at slow: comp_mm slow VTH+ 0.6867 to 0.7327 V, sigma 13.8 mV, nominal VREF 0.7056 V)
put more of the fast ramp over the NMOS output's triode region (F3): model at fast, 30 samples,
rel_error 14.7 % (against 12) and drift down to -0.95 nA, so it was not kept. With dV x 0.85 the
headroom at slow is about 0.757 V nominal VTH+, about 0.28 V under VDD at + 3 sigma: short of the
0.33 V asked; the Gm's output (5 nS point) holds to VDD - 0.264 V there. Not rerun on this netlist
yet: comp_mm, comp, conv. Block bench on this netlist (`benches/block/run.sh integ`, `... integ ss
1.08 0`, `... integ ff 1.32 70`, schematic): VRST 0.3717 / 0.4254 / 0.3001 V, dV 0.2521 / 0.3323 /
0.1715 V, VINT at opening -0.29 / +0.91 / +0.50 mV (200 nA) and -1.30 / +0.05 / -0.57 mV (20 nA),
boost 4.81 / 4.59 / 5.15 uA, average supply at a 3 us period 0.330 / 0.320 / 0.346 uA (against
0.25 uA: level-current). The error-model runs quoted here and in tomeli_gm ran with 87 boost
units (4.3 uA; opening +2.1 / +3.2 / +3.3 mV on the block bench), the last step before the 95.

## tomeli_comp

Hysteresis comparator: fires when the integrator node VIN ramps up through VTH+ (about VREF),
closes the integrator's reset switch through RST for a minimum width timed from ICMP, and emits one
PULSE per firing; releases below VTH- = VTH+ - 30 mV, far above VRST + 40 mV (R6).

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | in | integrator node VINT (2 pF), ramps up from VRST, 0.1 V/us at 1 mA load |
| VREF | in | threshold level VRST + 0.30 V from a high-impedance branch; a gate only, decoupled here by 216 fF so the comparator's kick stays under 1 mV behind 1 Mohm |
| ICMP | bias in | 50 nA sourced by the bias tree into the diode XMB; mirrored to the tail (x4), the stage-2 sink and the timer |
| HOLD | in | from the calibration logic: while high, RST is high, PULSE low and the latch cleared |
| RST | out | (fired, stretched to the minimum width) OR HOLD; drives the reset switch (W=4u L=0.13u) and the level-boost gate, about 40 fF |
| PULSE | out | fired AND NOT HOLD (taken before the OR with HOLD); load: kit inverter sg13g2_inv_1 plus 50 fF |
| kw | parameter | scales the estimated wire loads (1; 0 for an extracted netlist) |

Signal path:

| part | what |
|---|---|
| stage 1 | NMOS pair, VREF on the diode side, VIN on the mirror output o: while VIN is low the VREF device carries the tail at a fixed VGS, so neither the tail nor VREF is kicked (doc/notes/comp-idle-current.md) |
| stage 2 | PMOS common source on o against a 50 nA sink: draws current only from the trip until the release |
| hysteresis | the fired signal f switches a second VIN-side device (1.5 times XM1) into o through a transmission gate (XSH, XSHP: an NMOS alone sat near its VT with o at 0.6 V at slow, doc/notes/comp-hyst-switch.md): VTH- = VTH+ - n UT ln 2.5, about 30 mV (doc/notes/comp-hysteresis-margin.md) |
| latch | qb = NOT(f OR (q AND x)), q = NOT qb; set by f, held while the timer node x is high; cleared while HOLD is high, so that no bench or power-up starts it metastable |
| timer | x precharged while q is low, discharged by 50 nA while q is high: RST width C(x) dV / 50 nA, about 75 ns, independent of the ramp |
| outputs | RST = NAND(qb, NOT HOLD); PULSE = NOR(qb, HOLD) |

Bias: idle 250 nA (50 nA ICMP and the 200 nA tail); stage 2 only while fired.

Block bench, tt, 1.2 V, 27 C, schematic: benches/block/comp.sp (`benches/block/run.sh comp`, plain
ngspice, the kit's tt models, step control chgtol=1e-16 trtol=1 rshunt=1e12; reset loop on a
200 nA ramp into 2 pF with VREF 0.65 V behind 1 Mohm and VRST 0.35 V; a second instance on a
4 mV/us ramp for the static thresholds):

| figure | value | target |
|---|---|---|
| delay, VIN at static VTH+ to RST at VDD/2, 0.1 V/us | 45.4 ns | at most 60 ns at tt |
| RST width in the reset loop | 73.8 ns | 50 to 100 ns; 5 level time constants (about 85 ns) not met: signoff/pending vopen-r2 |
| dead time (delay + width) | 119.2 ns | at most 120 ns at tt |
| static VTH+ | 0.6480 V (VREF - 2.0 mV) | |
| static VTH- | 0.6175 V; hysteresis 30.4 mV | 15 to 60 mV |
| VTH- - VRST | 267.5 mV | at least 40 mV + 4 sigma (R6) |
| average supply at a 3.02 us period, with ICMP | 0.356 uA | 0.45 uA |
| VREF kick behind 1 Mohm | 0.43 mV p-p | under 1 mV |
| HOLD toggling with VIN low | 0 PULSE edges, 9 RST edges (RST follows HOLD) | |
| power-up with VIN low and HOLD low | RST and PULSE settle low | |

Whole front end, schematic: the comp bench (benches/comp.sp, `signoff sim signoff/tomeli.toml comp
--corner C`; row comp_delay): tomeli_afe at 1 mA load with the DAC code from the calibration search
at the corner, delay on the second ramp from VINT crossing its own static VTH+ (the front end's
VREF plus the slow-ramp comparator's VTH+ - VREF) to RST at VDD/2; a second bias tree, integrator
and comparator on VREF + a 5 mV/us ramp (-90 mV, up to +50 mV, down to -80 mV) for the static
thresholds, read on the ramp source's side of its 10 kohm (the input node itself takes the
hysteresis switch's kick, doc/notes/comp-bench-kick.md). The delay carries about +-5 ns of
numerical scatter (doc/notes/comp-bench-vref-settling.md). `signoff sim signoff/tomeli.toml comp
--corner tt,slow,fast -j 3`, netlist with XSHP and the rhigh VREF resistor:

| corner | delay (ns) | static VTH+ (V) | static VTH- (V) | hysteresis (mV) | target |
|---|---|---|---|---|---|
| tt | 48.9 | 0.6692 | 0.6357 | 33.4 | 60 ns at tt |
| slow (ss, 0 C, 1.08 V) | 56.2 | 0.8137 | 0.7812 | 32.4 | 100 ns every corner |
| fast (ff, 70 C, 1.32 V) | 46.6 | 0.5039 | 0.4681 | 35.8 | 100 ns every corner |

Run time of the bench: 63 / 53 / 56 s at tt / slow / fast before the calibration search was added
(was 4 min 52 s at tt); 1 min 28 s to 1 min 49 s with it, three corners at once on a shared
machine.

Mismatch, schematic: the comp_mm bench (benches/comp_mm.sp: bias tree, integrator with RST low for
VREF and the static VRST, comparator on VREF + a 5 mV/us ramp from -120 mV up to +80 mV and down to
-100 mV; `signoff sim signoff/tomeli.toml comp_mm --corner C --samples 30`; rows comp_release and
comp_hyst), 30 fixed-seed samples (`signoff sim signoff/tomeli.toml comp_mm --corner
tt,slow,fast -j 4`, the netlist of the comp table above):

| corner | VTH+ - VREF mean / sigma (mV) | hysteresis min..max (mV) | VTH- - static VRST min..max (mV) |
|---|---|---|---|
| tt | +0.5 / 12.3 | 27.1..39.9 | 242..291 |
| slow | -0.7 / 13.0 | 26.0..38.8 | 330..388 |
| fast | +1.1 / 12.0 | 29.6..42.1 | 148..193 |

Rows: comp_hyst (15 to 60 mV) and comp_release (at least 40 mV, R6: the level's rise, the switch
drop and 4 sigma of 13.0 mV are about 100 mV) are met at every corner. The VTH+ sigma, 12 to 13 mV
(about 4% of the swing), replaces the Pelgrom estimate of 13 mV. The error model takes each
sample's own VTH+ from its levels deck (benches/model/levels.ctl, in the same mismatch draw as its
other decks), and VTH+ again at T + 10 C, so this offset enters rel_error as the charge per pulse
the two-point fit takes and as its drift.

Supply stretch (row isupply_stretch, 2.0 uA against 2.37 uA): what the comparator could give up.
Its average is 0.356 uA at 1 mA load: ICMP 50 nA, tail 200 nA, and the stage-2 sink and timer
(50 nA each, on only while fired: about 3 nA on average, nothing to give). Scratch runs (before XSHP and the rhigh VREF resistor) with the
tail at 3 or 2 units (XMT m=3, m=2), schematic: block bench at tt (`benches/block/comp.sp` with
the kit's tt models), comp bench (benches/comp.sp, plain ngspice with the sign-off's options and
the corner's models), comp_mm at slow over the sign-off's 30 seeds:

| tail | average supply, block bench tt | delay block bench tt | dead time tt | comp bench delay tt / slow / fast | comp_mm slow: hysteresis, VTH- - VRST |
|---|---|---|---|---|---|
| 200 nA (netlist) | 0.356 uA | 45.4 ns | 119.2 ns | 37.1 / 48.6 / 31.6 ns | 21.3..33.9 mV, 265..330 mV |
| 150 nA | 0.302 uA | 50.5 ns | 123.5 ns | 49.6 / 55.3 / - ns | |
| 100 nA | 0.249 uA | 63.1 ns | 135.0 ns | 58.5 / 67.0 / 47.2 ns | 20.9..33.6 mV, 267..332 mV |

comp_delay (200 ns), the 100 ns corner target, R6 and the hysteresis hold at 100 nA, but the
dead time leaves its 120 ns target at tt already at 150 nA, and the delay its 60 ns target at 100
nA: the comparator could give 54 nA (150 nA tail) at +4 ns of dead time, or 107 nA at +16 ns,
against the 370 nA the stretch row asks. The netlist keeps the 200 nA tail.

Estimated wire loads: 0.2 fF/um times a guessed route length in a compact cell (1 to 8 um a node,
20 um for the ICMP gate line); the CW* capacitors count in every figure above (about 15 ns of the
delay: the high-impedance nodes o and p carry a few fF).

Open: with HOLD low during a supply ramp RST and PULSE rise with VDD to about 0.9 V before ICMP
flows (doc/notes/comp-powerup-pulse.md; signoff/pending comp-powerup); the macro powers up with
HOLD high, which now also clears the latch.

## tomeli_afe

All analog blocks; a level that decks include (its leaf cells are listed in signoff/tomeli.toml).

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | the external 50 ohm shunt's supply end and load end |
| IBIAS | bias in | 100 nA from outside (the bench; in the SoC a reference block) |
| SHORT | in | 1 = Gm inputs shorted (calibration) |
| HOLD | in | 1 = integrator held at VRST |
| D0..D5 | in | DAC trim code (D5 = MSB), static while metering |
| PULSE | out | one pulse per Q = C*dV/(Gm*R) of load charge, to the SoC's counter |

Estimated wire loads between blocks (macro about 150 um x 150 um, 0.2 fF/um): VINT 30 fF, RST
20 fF, VREF 20 fF, PULSE 10 fF; the bias lines carry their own estimates inside tomeli_bias.

## tomeli_cal

The start-up calibration logic (rtl/tomeli_cal.sv): ports, sequence, timing, counter and
synchroniser, its bench and synthesis are in doc/tomeli_cal.md; its place-and-route flow in
doc/flow.md. Results:

| figure | value | run |
|---|---|---|
| logic bench: failed checks, 109 cases | 0 | `benches/logic/run.sh` (RTL, Icarus 13.0) |
| reset test: unknown output samples | 0 of 24,100 | same |
| cells after synthesis / after routing (fillers aside) | 102 (yosys, typical Liberty) / 130 | doc/tomeli_cal.md; `flow/run.sh` |
| die | 62.70 x 62.70 um | `flow/run.sh` |
| setup slack slow / fast, 5 % derate | 6,103.24 / 6,103.46 ns | `flow/run.sh` (routed, OpenRCX) |
| hold slack slow / fast, 5 % derate | 0.454 / 0.153 ns | same |
| route violations | 0 | same |
| leakage asleep (Liberty tables, typical) | 16.40 nA synthesised, 19.86 nA routed, against the plan's 20 nA | `benches/logic/leakage.sh`, doc/tomeli_cal.md (estimate) |

## The error model

model/tomeli.py and its bench model/bench.py: doc/model.md. The model's parameters are the
blocks' own simulations at each corner and mismatch sample, and its pulse rate at 100 uA agrees
with one transient of the whole front end (agree bench) within -2.23 % at tt, -0.57 % at slow
and -3.09 % at fast (`signoff run signoff/tomeli.toml -j 6`, bench agree, extracted core).

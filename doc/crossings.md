# Tomeli: runs at the crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the ranges allow: slow and
cold (ss, 0 C, 1.08 V: the slow corner), fast and hot at low supply (ff, 70 C, 1.08 V), fast and
cold at high supply (ff, 0 C, 1.32 V), and passives against transistors (ss with res and cap bcs,
ff with res and cap wcs). Every figure is from the schematic unless a row says otherwise, and
names the command that made it.

The conv section (whole front end) was rerun on the netlists of commit 6a35774. The other
sections are of the netlist of commit 90b2cb0 or earlier (VREF's resistor in rppd, DAC units of
45 um2 with NB as a plain diode, the Gm's earlier cascode bias, 2 pF); they were not repeated for
the present netlist.

## tomeli_comp and tomeli_bias

Short benches comp_mm and bias_mm with 30 fixed-seed samples, and the comp bench (whole front end
at 1 mA, no mismatch), schematic. Commands: `signoff sim signoff/tomeli.toml BENCH --corner slow`
(ss, 0 C, 1.08 V), `--corner fast --at vdd=1.08` (ff, 70 C, 1.08 V), `--corner fast --at temp=0`
(ff, 0 C, 1.32 V), with `--samples 30` for comp_mm and bias_mm.

| figure | ss, 0 C, 1.08 V | ff, 70 C, 1.08 V | ff, 0 C, 1.32 V | row |
|---|---|---|---|---|
| comp: delay on the 1 mA ramp (ns) | 48.6 | 39.3 | 25.0 | comp_delay, 200 ns: met |
| comp: static VTH+ / VTH- (V) | 0.7473 / 0.7187 | 0.5416 / 0.5080 | 0.6361 / 0.6071 | |
| comp_mm: hysteresis min..max (mV) | 21.3..33.9 | 26.8..39.1 | 21.5..33.5 | comp_hyst, 15 to 60: met |
| comp_mm: VTH- - static VRST min..max (mV) | 265..330 | 217..270 | 220..274 | comp_release, 40: met |
| comp_mm: VTH+ - VREF sigma (mV) | 12.6 | 11.4 | 11.0 | |
| bias_mm: IGM mean +- 3 sigma (%) | -2.36 / +2.61 | -2.85 / +1.23 | -3.14 / +1.94 | bias_copies_igm, +-2: missed |
| bias_mm: ICMP mean +- 3 sigma (%) | -2.55 / +2.84 | -3.02 / +1.45 | -3.31 / +2.17 | bias_copies_icmp, +-2: missed |
| bias_mm: ILVL mean +- 3 sigma (%) | -1.64 / +1.62 | -1.51 / +1.17 | -1.89 / +1.40 | bias_copies_ilvl, +-2: met |

At ff, 70 C, 1.08 V the static VRST sits at 0.268 to 0.274 V (F3), and VTH- stays 217 mV or more
above it. Both blocks work at every crossing; the bias copies miss their 2% as they do at the
corners (signoff/pending: tomeli:spec:bias_copies_igm, _icmp), most at ff, 0 C, 1.32 V.

Passives against transistors, comp_mm only (the bias tree holds no resistor or capacitor that
bears on its DC copies): `signoff sim` takes res and cap from the corner, so these ran in plain
ngspice on the bench's deck with the kit's mos_ss_mismatch, res_bcs_mismatch and cap_bcs_mismatch
models at 1.08 V, 0 C (and mos_ff_mismatch, res_wcs_mismatch, cap_wcs_mismatch at 1.32 V, 70 C),
the sign-off's spice options and .option seed=1 to 30 (the seeds that `--samples 30` uses),
schematic:

| figure | ss, 0 C, 1.08 V, res and cap bcs | ff, 70 C, 1.32 V, res and cap wcs | row |
|---|---|---|---|
| hysteresis min..max (mV) | 21.7..34.3 | 26.9..39.2 | comp_hyst, 15 to 60: met |
| VTH- - static VRST min..max (mV) | 209..270 | 277..334 | comp_release, 40: met |
| VTH+ - VREF sigma (mV) | 12.5 | 11.3 | |

## tomeli_gm and tomeli_inswitch

The gm bench (the core in metering mode, DAC at code 32, OUT held at 0.5 V) once, and the core_mm
bench (the core with its inputs shorted, OUT at 0.52 V) once and over 30 fixed-seed samples,
schematic. Commands: `signoff sim signoff/tomeli.toml gm --corner slow --samples 0` (ss, 0 C,
1.08 V), `--corner fast --at vdd=1.08` (ff, 70 C, 1.08 V), `--corner fast --at temp=0` (ff, 0 C,
1.32 V); `signoff sim signoff/tomeli.toml core_mm` at the same crossings with `-j 3` (30
samples) and with `--samples 0`. The switches: the block bench benches/block/inswitch.sp with the
kit's mos_ss or mos_ff models, the temperature and VDD stated (plain ngspice, INN and the GN
source moved with VDD). Passives against transistors was not run for these blocks (the core has
no resistor or capacitor).

| figure | ss, 0 C, 1.08 V | ff, 70 C, 1.08 V | ff, 0 C, 1.32 V | row or target |
|---|---|---|---|---|
| gm: Gm (uS) | 4.021 | 3.458 | 4.564 | 4 +-15% (-13.5% and +14.1% at the last two) |
| gm: gm50_dev_pct (%) | -1.23 | +0.22 | -0.96 | gm_linearity, +-10: met |
| gm: zero-input current at OUT 0.5 V (nA) | -0.61 | -4.41 | -0.35 | |
| gm: core supply (uA) | 1.338 | 1.518 | 1.580 | |
| core_mm: ioff nominal (nA / mV) | -0.65 / -0.16 | -4.65 / -1.34 | -0.39 / -0.09 | |
| core_mm: ioff sigma (nA) | 5.23 | 4.49 | 5.89 | |
| core_mm: mean -/+ 3 sigma (nA) | -16.49 / +14.92 | -18.09 / +8.86 | -18.14 / +17.20 | core_ioff, +-25: met |
| core_mm: least margin_lsb | 18.9 | 20.0 | 16.8 | core_reach, 2: met |
| core_mm: drift_na over 10 C, min..max | -0.35..+0.21 | -1.82..-0.77 | -0.49..+0.25 | 0.3 at the worst sample: missed at ff 70 C |
| inswitch: Ron (kohm) | 8.25 | 8.09 | 5.72 | 50 at ss: met |
| inswitch: leakage into GN (pA) | 3.3 | 88.7 | 62.2 | 10 at 70 C: missed at ff (0.7 uV on GN) |

The Gm works at every crossing. At ff, 70 C, 1.08 V the first followers (W/L 0.4) left the pair
0.17 V and gave 3.16 uS and +3.6% (doc/notes/gm-fast-low-supply-headroom.md); the followers at
W/L 0.1 give the figures above. The hot crossing's offset and drift come from the NMOS output's
low output resistance when hot (doc/notes/gm-fast-drift.md); the static VRST there is 0.27 V
(F3), under the about 0.30 V the NMOS output needs at ff 70 C.

## Whole front end: tomeli_integ with the rest (conv bench)

The conv bench (the whole front end on transistors at the calibrated code that the bench's own
search finds at that corner, 100 uA and 1 mA loads), core extracted, the rest schematic, once at
each crossing, on the netlists of commit 6a35774 (the Gm's cascode bias from one strong-inversion
diode, the swing 15 % lower on 2.35 pF, the search on measured ramps). Commands: `signoff sim
benches/crossings.toml conv --corner CORNER --at iload=LOAD` (the commands of `make crossings`,
run two at a time; benches/crossings.toml holds the crossing corners; it is not a sign-off
configuration and CI does not run it). The slow corner of the sign-off (ss, 0 C, 1.08 V) is in
README.md's table.

| figure | ff, 70 C, 1.08 V | ff, 0 C, 1.32 V | ss, 0 C, 1.08 V, res and cap bcs | ff, 70 C, 1.32 V, res and cap wcs | row or target |
|---|---|---|---|---|---|
| calibrated code / residual (nA) / window threshold (nA) | 31 / 1.63 / 0.182 | not run (below) | 29 / 1.92 / 0.214 | 30 / 2.62 / 0.373 | residual 0.5 to 4 nA (nominal sample) |
| charge per pulse at 100 uA / 1 mA (nC) | 2.01 / 2.28 | not run | 2.03 / 2.34 | 3.69 / 4.30 | q_per_pulse, 1.5 to 6: met where run |
| supply at 100 uA / 1 mA (uA) | 2.24 / 2.49 | not run | 2.03 / 2.21 | 2.36 / 2.58 | 3.5 at tt only |
| reset width at 100 uA / 1 mA (ns) | 70 / 69 | not run | 81 / 80 | 89 / 89 | 50 to 100 |
| VINT at opening less static VRST, 100 uA / 1 mA (mV) | +0.24 / +0.61 | not run | -1.57 / -0.81 | +0.12 / +0.79 | within 1 mV (R2): missed at ss, res and cap bcs, 100 uA |
| static VRST (V) | 0.271 | not run | 0.426 | 0.300 | above the Gm's NMOS output need (F3) |

ff, 0 C, 1.32 V did not run: at both loads the trim fixture's first operating point (the ac
analysis that reads the integrator's capacitance) failed with 'Transient op failed, timestep too
small' and the search stopped ('threshold 0 A'), so neither the search nor the conversion was
simulated there on this netlist (run folders build/crossings/ff_cold_high-*; listed in
signoff/pending crossing-ff-cold). On the earlier netlist it converted (2.08 / 2.34 nC).

Every crossing that ran converts, and the charge per pulse stays inside its row; its spread,
2.01 to 4.30 nC over these crossings, follows the swing's rhigh (+-25 %) and the
capacitor while Gm follows the MOS corner and the temperature. F3 stands: at ff, 70 C, 1.08 V the
static VRST is 0.271 V, under the about 0.345 V that the Gm's NMOS output needs hot; it converts
(2.28 nC at 1 mA) and the calibration ends inside the DAC's reach (code 31). The level is not
mended here: doc/notes/gm-fast-drift.md gives the fix (a level with less corner spread) and
signoff/pending lists it (f3-vrst-fast).

## tomeli_dac

The mismatch bench dac_mm (the DAC alone, OUT at 0.52 V, 64 operating points) once at each
crossing, no samples, schematic. Commands: `signoff sim signoff/tomeli.toml dac_mm --corner slow
--samples 0` (ss, 0 C, 1.08 V), `--corner fast --at vdd=1.08 --samples 0` (ff, 70 C, 1.08 V),
`--corner fast --at temp=0 --samples 0` (ff, 0 C, 1.32 V). Passives against transistors does
not apply (the DAC has no resistor or capacitor). The units are the 45 um2 ones.

| figure | ss, 0 C, 1.08 V | ff, 70 C, 1.08 V | ff, 0 C, 1.32 V | row or target |
|---|---|---|---|---|
| lsb_na | 1.069 | 1.196 | 1.079 | dac_lsb, 0.8 to 1.3: met |
| bit0_na / bit5_na | 1.064 / 34.13 | 1.139 / 37.84 | 1.051 / 34.15 | |
| dnl_31_32_lsb (systematic) | -0.001 | +0.107 | +0.021 | dac_dnl, +-0.5: met |
| dnl_worst_lsb (systematic) | 0.005 | 0.107 | 0.029 | dac_dnl_worst, 0.5: met |
| monotonic | 1 | 1 | 1 | dac_monotonic: met |
| i_code0 / i_code32 / i_code63 (nA) | 34.02 / -0.114 / -33.30 | 37.92 / +0.078 / -37.43 | 34.11 / -0.041 / -33.86 | code 32 near zero |

The DAC works at every crossing. Hot, the systematic carry error grows to about 0.1 LSB (bit 0
and the lower bits read a few % short: off units in triode draw gate current on VBN), which adds
to the mismatch's 0.12 LSB sigma at fast.


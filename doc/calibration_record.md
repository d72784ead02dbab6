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
The `make layout` GDS of 23 Dec 01:26 was in place; both runs started at 03:07 on 23 Dec.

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
  part of the offset (the core's own output conductance at slow is 2 to 5 nS).
- Stage 2: the search of the other whole-circuit benches (benches/trim.inc, benches/meas/trim.ctl)
  on its fixture core, with the same planted current on the fixture's output: the code a static
  search ends on, to compare with the recorded one.
- Stage 3: the transient to 15.6 ms, largest step 200 ns (the startup bench's at slow; a 2 ms
  piece took 6.5 minutes), with the waveform kept in the run folder (calrec.raw, not committed).
- Residual: a known 4 nA step into VINT at 14.8 ms, about 0.9 ms after DONE. VINT's slope through
  mid-ramp (+-10 mV about the mean of VREF and VINT at DONE, VINT then held at VRST) on the first
  ramp after DONE, s0, and on the first ramp after the step, s1, give C = 4 nA / (s1 - s0) and the
  net current into VINT at mid-ramp I = C x s0. This is the current the trim search's ires_na
  means (OUT held at mid-ramp), here with everything on VINT (core, reset switch, comparator
  input, wiring) and with the code the logic set.

## Results

RESULTS

## Not done

NOTDONE

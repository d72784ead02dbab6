# Calibration record: "timestep too small" where VINT creeps up to VTH+

Seen: the recorded calibration at the slow corner with a -5 mV planted offset
(`signoff sim benches/record.toml calrec --corner slow --at vos=-5e-3`, largest step 200 ns)
stopped at 9.143 ms with "Timestep too small" (timestep 2.5e-19), inside the bit-2 window at
code 12. VINT had been creeping up for 1.6 ms and stood at 0.74595 V, under the comparator's
VTH+ of 0.7466 V. The +5 mV run, at the same step, ran through.

Cause: two parts.
- The circuit: at ss, 0 C, 1.08 V the net current into VINT falls steeply at the top of the
  ramp. Read from that run's waveform (VINT every 0.1 ms through the window), its approach to
  about 0.750 V has a local time constant of about 1 ms near 0.45 V and 0.28 ms near 0.74 V. With
  2.33 pF that is an output conductance of about 2.3 nS low in the ramp and 8 nS near the top,
  where the outputs near VDD - 0.33 V lose their headroom. At code 12 the level it tends to sits
  only about 4 mV above VTH+, so VINT reaches the threshold at a few mV per ms.
- The simulation: on that slow input the comparator's first stage trips slowly, and a 200 ns step
  ran past the trip's onset; Newton then failed at every smaller step. The node ngspice named
  (xdut.xb.xd1.n6, inside the bias tree's reference stack) is only the last to miss its
  tolerance. The same stop came without the logic, on a scratch copy of the deck's front end
  with code 12 fixed by kit inverters, the same planted current and HOLD released at 1 ms: it
  stopped at VINT = 0.74595 V again. On that copy, one try each: itl4 = 50 stopped at the same
  point; largest steps of 100 ns and 50 ns ran through and fired at 2.6447 and 2.6434 ms (VINT
  at most 0.74658 V), at three and five times the run time of the 200 ns try. The integrator and
  comparator alone, with VINT pulled towards 0.752 V through 0.3 Gohm, fired at 200 ns.

Fix: the record's largest step is 100 ns (benches/record/calrec.sp).

Open: the flat top of the ramp at slow (gm-rout in signoff/pending) moves the calibration's
decision. Code 12's net current at mid-ramp was 0.69 nA (VINT's slope at 0.587 V in that run
times the 2.33 pF that the +5 mV run measured; the trim fixture gives 0.70 nA for that code), yet
its ramp tends to a level only about 4 mV above VTH+ and takes more than 1.6 ms to get there. A
code with a little less current never fires, and one just above fires late in the 2.01 ms
window, against the 0.36 nA threshold that a straight ramp would give.

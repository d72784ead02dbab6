# Whole-circuit runs that stopped: low-load steps, a vector lost between plots, one op

Seen (all on the netlists of commit 6a35774 or the one before, transistors with the core extracted):
- conv at 10 uA: the first deck printed "conv: npul is , not 5 or 10". The pulse count was a
  `let` in the deck's .control, made while the trim search's last plot was current. The
  transient then opened a new plot, where that vector is not seen.
- conv at 10 uA, slow: 'Timestep too small' at 225 us (node inn) with a 200 ns step ceiling.
  The same deck on the netlist before this change had converted at 200 ns.
- make calrecord at -1.74 mV, slow: 'Timestep too small' at 4.53 ms, inside trial 1's window,
  with the record's 100 ns ceiling.
- make crossings at ff, 0 C, 1.32 V: the trim fixture's first operating point (under the ac
  analysis that reads the integrator's capacitance) failed with 'Transient op failed', at
  both loads.

Cause: ngspice's step control on a ramp that creeps up to the comparator's trip, as in
doc/notes/calrec-slow-trip.md. The record and conv failures came at such a trip. The crossing's
failure is a dc convergence of the trim fixture, whose cause was not found.

Fix: npul is a .csparam (benches/conv.sp), visible in every plot. Conv takes 100 ns under
50 uA; all three corners convert (row conv_10u), at about 6.5 CPU-minutes a corner. The
record was run at -1.7 mV instead, the same position within 0.15 LSB (doc/calibration_record.md).
The crossing is not mended; it is listed in signoff/pending (crossing-ff-cold).

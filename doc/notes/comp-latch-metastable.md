# tomeli_comp: latch and timer started half-way at the operating point

Seen: after the bias tree was rebuilt, 2 of 30 comp_mm samples at tt printed no threshold
(`signoff sim signoff/tomeli.toml comp_mm --corner tt --samples 30`, samples 13 and 30). In
sample 13 the operating point had RST at 0.66 V, q at 0.85 V and the timer node x at 0.47 V, and
the transient held them there for 20 us; when the slow ramp fired the comparator RST went from
0.66 V to VDD, so no rising edge through VDD/2 was seen.

Cause: with f low the latch and the timer form a loop with one net inversion (q high discharges x,
x low releases q), which has a mid-level equilibrium besides q = 0. The operating point may land on
it; the transient has no noise to leave it, and the timer's 50 nA on a few fF makes the loop slow.
In silicon noise resolves it within the timer's time constant.

Fix: HOLD clears the latch: a wide NMOS in series with both pull-downs of qb (set and hold) and a
PMOS from qb to VDD, both on NOT HOLD. Every deck with a comparator now starts with HOLD high (the
afe benches already did; comp_mm and the comp bench's slow-ramp instance hold it high for 0.5 us),
so the operating point has one solution. All 30 samples read at every corner; the block bench's
delay rose by 0.5 ns (45.4 ns at tt) from the series device.

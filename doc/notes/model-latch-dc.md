# The comparator's latch has a metastable dc solution

Seen: the first model bench read its static VRST, leakage and capacitance from dc analyses with
HOLD low and VINT held 20 mV above the level. At tt, sample 1 (30-sample run of
`signoff sim signoff/tomeli.toml model --corner tt`), the leakage read -1.6 uA, the capacitance
4.4 pF and the static VRST 10 mV high; another sample read 627 pF from an early ramp window and
ran a 1 ms transient.

Cause: with VINT far under VTH-, the dc solution had the latch and timer of tomeli_comp half set:
q 0.84 V, qb 0.59 V, x 0.46 V, RST 0.88 V. The loop "q holds while x is high, x discharges while
q is high" has an equilibrium between its states, and dynamic gmin stepping can land on it. In a
transient the state does not exist: HOLD clears the latch, and the timer ends any set state.
The capacitance window also ended 24 ns before a sample's comparator fired (VTH+ 18 mV under
VREF on that sample, with VREF drifting 3 mV after HOLD fell).

Fix: every reading that needs the comparator released comes from a transient whose operating
point has HOLD high (the fixture's HOLD is high for the first 0.1 us of a transient): VRST, VREF
and leakage after 6 us, the capacitance over the ramp's first microsecond (45 mV or more under any
sample's VTH+), and the deck stops with an error if RST rises before the window ends. The dc
analyses read only the core's ammeter, which the comparator's state does not reach. The bench
also fails on a capacitance outside 1 to 4 pF or a 1 mA transient longer than 50 us.

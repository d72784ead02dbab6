# tomeli_comp: PULSE toggled during the supply ramp

Seen: with HOLD high from power-up, PULSE rose with VDD to 0.6 V and fell at about 1 us (two edges
counted by the HOLD test).

Cause: until ICMP flows, the second-stage sink is off and p floats to mid-supply; the low-threshold
buffer reads it as fired, f sets the latch and PULSE (then NOT qb) followed VDD until ICMP flowed
and the width timer cleared the latch.

Fix: PULSE = NOR(qb, HOLD), i.e. fired AND NOT HOLD. PULSE stays low whenever HOLD is high, which
includes the logic's reset state at power-up; the HOLD test now counts 0 PULSE edges.

Open: with HOLD low during the ramp the same set still occurs: PULSE reaches 0.95 V near
VDD = 0.9 V and RST with it, then both settle low by VDD = 0.96 V (1.6 us into a 2 us ramp).
The macro powers up with HOLD high, so this case does not occur in it.

Closed at the pin: the macro's PULSE is tomeli_cal's PULSE_OUT = PULSE AND DONE, and DONE is low
from RST_N's assertion until the search ends, so even this case would not reach the SoC (the
logic bench checks PULSE_OUT against PULSE AND DONE at every edge, `make logic`). The internal
RST that rises with it only holds the integrator at VRST. The comparator itself is unchanged: with
HOLD low during the ramp, its PULSE still rises as above (not simulated again).

# comp bench: the delay was read before the front end's VREF had settled

Seen: with HOLD released at 1.5 us and the delay read pulse by pulse against the slow-ramp
comparator's static VTH+, the delay at tt grew from 0.2 ns (first ramp) through 11, 24, 32, 37 and
39 ns to 41 ns (seventh ramp, 23 us after HOLD fell). The first cut of the bench read its fifth
pulse, 16 us after HOLD fell, and printed 31 ns.

Cause: when HOLD falls, the integrator's boost switches off and VREF of the front end dips by about
4 mV (kick through the boost gate onto ILVL, then the 1.5 us VREF filter) and recovers over about
20 us. The comparator of the front end then fires earlier than the static VTH+ of the second
instance, whose RST never switches. The delay was partly the VREF offset between the two
instances: 0.1 V/us of ramp turns 1 mV into 10 ns.

Fix: benches/meas/comp.ctl reads the delay from VINT crossing its own static VTH+, i.e. the front
end's VREF at that instant plus the slow-ramp comparator's VTH+ - VREF2, to RST rising. On the same
run this read 42.8, 42.7, 42.6, 42.6, 42.5, 42.5, 42.5 ns on ramps 1 to 7, so the bench now reads
the second ramp and raises HOLD again after it (scratch run of the bench's tt deck with seven
pulses, plain ngspice with the sign-off's options; schematic). The VREF dip itself belongs to
tomeli_integ and costs about 4 mV of threshold, under 1.5% of the swing, for the first ramps after
each HOLD.

Also seen: the static VTH+ read on the 5 mV/us ramp moves by up to 0.7 mV between runs of the same
circuit with different time-step histories (the step control follows the other instance's events),
so the delay carries about +-5 ns of numerical scatter.

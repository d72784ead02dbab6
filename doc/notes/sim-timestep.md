# Whole-circuit transients stopped with "timestep too small"

Seen: conv at tt, 1 mA, stopped at 23 to 59 us ("trouble with node inn", "ibias", "hold":
the named node changed from run to run), and startup stopped at the first pulse after HOLD
fell (1 us largest step). The comparator block bench, alone, ran.

Cause: found by reducing the circuit (comparator plus integrator, ideal currents) until it
still failed: each stop came at a comparator event, the latch's release at the end of the
timer (x falling through the weak hold devices, q falling, the precharge starting) or the
first stage's trip. The nodes there carry 2 to 6 fF, and ngspice's default chgtol (1e-14 C)
makes its step-size control blind to errors on such nodes: it stepped 0.1 to 1 us straight
into the regenerative flip, and Newton then failed at every smaller step. The node that
ngspice names is only the last one to miss its tolerance.

Fix: the sign-off configuration's spice options chgtol=1e-16 and trtol=1 (step control sees
the small nodes), with rshunt=1e12 (1 pA/V on every node, a conditioning aid that is 0.05% of
the smallest residual current). Largest steps: 20 ns at 1 mA and 200 ns at 100 uA in conv,
50 ns in comp and hold, 1 us in startup. With them the reduced circuit runs at any largest
step from 100 ns to 1 us, and the whole circuit at tt runs at both loads. The reset width
read 59 to 98 ns under the failing settings and about 75 ns under these: only figures from
runs with these options are quoted.

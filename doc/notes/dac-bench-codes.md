# dac: bench printed one current for every code

Seen: the first bench run printed i_code0 = i_code31 = ... = i_code63 = 22.67 nA, while its
transient (PWL edges) gave a proper 1.05 nA step from code 31 to 32.

Cause: the ngspice control loop set the code through a user-defined function (define bitof) and
source names built as vs$&k; the function returned wrong bits and the names did not resolve, so
the inverter inputs were never changed. The .save line also hid the node voltages that would
have shown it.

Fix: the bit sources are named by weight (vw1 .. vw32) and each bit is computed inline with
floor(); the bench prints each single bit's current against code 0 (1, 2, 4 .. 32 LSB), which a
wrong decoding cannot pass.

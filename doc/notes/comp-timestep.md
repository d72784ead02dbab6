# tomeli_comp: 'timestep too small' and a false firing in the block bench

Seen: the transient stopped with 'Timestep too small ... trouble with node' at the ICMP bias node
(or at the bench mirror's gate), at different times for different tolerance options. In one run
the latch set with its set input low (q rose while f stayed at 0), a false RST and PULSE. Delay
and width moved by up to 10 ns between equivalent benches.

Cause: with a 10 ns maximum step the Newton solution at a large step could land in the other state
of the latch, whose internal nodes had almost no capacitance; the failure then showed at the
high-impedance bias gate node.

Fix: maximum step 1 ns in the bench; estimated wire loads on every internal node (0.2 fF/um times a
guessed length); 54 fF MIM on the ICMP gate line; the bench biases ICMP from a PMOS mirror as the
bias tree does. With 1 ns steps an ideal 50 nA source and the PMOS mirror give the same delay
(47.1 ns) and width (86.7 ns, before the timer was trimmed) within 0.1 ns, and the run completes.

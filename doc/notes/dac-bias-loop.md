# dac: zero-current state in the cascode bias (draft)

Seen in the draft netlist (by inspection; not simulated): the PMOS cascode bias VCP took its
current from a unit sink on VBN, while VBN comes from PB through a cascode biased by VCP.

Cause: that loop has a stable state with no current: VBN = 0 leaves the VCP branch off, VCP rises
toward VDD, PB's cascode turns off and VBN stays at 0.

Fix: the VCP branch currents come from IREF-gated NMOS stacks (W=0.15u, 6 x L=10u), so every
current in the block follows from IREF through a tree with no loop.

# integ: boost source kicked the bias gate and VREF

Seen: first cut of tomeli_integ, tt, block bench at 200 nA. The boost source was 80 units of the
ILVL diode's own unit (1u/4u) on the ILVL gate, switched at its drain. During each reset ILVL fell
by 35 mV, the boost current ran at 7.8 uA instead of 4 uA, the level sat 18 mV high
(vopen_mv +17), and VREF sagged 6 to 11 mV after each reset, recovering over microseconds.

Cause: switching a mirror output on moves its drain by VDD - VRST and turns its channel from
uniform (VDS = 0) to saturated; the gate charge that this moves, about 1 fC per unit here, lands
on a gate node whose capacitance is mostly the same 80 units, so the kick is a fixed fraction of
the drain step (about 4%) whatever the unit count. At 200 nA per square the mirror has
gm/ID near 20, so 35 mV is a 2x current step, and VREF's 100 nA x 3 Mohm follows any ILVL error.

Fix: the boost source is one short device (7 x 2u/0.5u, little channel charge) on its own gate
GB, fed from ILVL through a triode PMOS of about 2.5 Mohm and held by a 200 um2 MOS decap. The
kick is now about 4 mV on GB and does not reach ILVL (VREF within 0.15 mV of its idle value at
the 1 mA rate). The remaining +7% of boost current is sized in (74 level units against XPB).

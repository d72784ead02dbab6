# integ: reset did not complete at ss, 1.08 V, 0 C

Seen: with a 2u/0.13u NMOS reset switch and the boost units switched in at their source by a
series NMOS, the block worked at tt and ff but at ss, 1.08 V, 0 C VINT ran away to 0.97 V: each
80 ns reset took only 0.28 V off, vopen_mv read +267 at 200 nA and +91 at 20 nA.

Cause: VRST is about 0.43 V at ss and cold, so an NMOS switch whose gate is at 1.08 V has only
about 0.1 V of overdrive over its body-raised threshold. The series switch in the level path
also carried the full boost current through a high resistance, so the level rose 48 mV.

Fix: the reset switch is a transmission gate (NMOS 4u and PMOS 4u, PMOS gate from a local
inverter): the PMOS takes the top of the dump, the NMOS the end. The boost level units are
switched at their drains by an NMOS to VSS (full VGS at every corner). At ss vopen_mv is now
+2.7 and +1.5; the level units' drain node recharging from VRST after each reset makes VRST dip
(up to 110 mV) while the switch is open, which does not reach VINT.

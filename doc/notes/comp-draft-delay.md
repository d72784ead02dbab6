# tomeli_comp: first-stage hysteresis was too slow, reset too short

Seen: the first cut (NMOS pair with diode plus cross-coupled PMOS loads for hysteresis, a
current-comparator second stage) fired 174 ns after VIN passed the static VTH+ on the 0.1 V/us ramp
(target 60 ns), and held RST for 44.7 ns (target 50 to 100 ns), leaving VINT 40 mV above VRST.

Cause: the circuit has one high-impedance node. Before the cross-coupled loads regenerate, the
VIN-side load node must slew about 0.3 V with a current that grows only with the overdrive
(0.1 mV/ns), and the second stage switches only after the flip. The width timer's 3.4 fF MIM was
too small for 50 nA.

Fix: two gain stages (NMOS pair with a PMOS mirror load, then a PMOS common source against a
50 nA sink), hysteresis moved to a VIN-side pair device switched in by the fired signal
(VTH- = VTH+ - n*UT*ln2), tail raised to 200 nA; timer node sized for 68 ns. The tt bench now gives
a 45.6 ns delay and 67.9 ns reset width.

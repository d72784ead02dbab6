# comp bench: the static VTH+ read on a kicked input

Seen: after XSHP joined XSH (doc/notes/comp-hyst-switch.md), `signoff sim signoff/tomeli.toml
comp --corner fast` stopped with "the measure m_tc found nothing" (row comp_delay not measured);
tt and slow ran.

Cause: the bench, not the comparator. The slow-ramp instance read its static VTH+ as v(vin2) at
the moment RST2 rises through VDD/2. Its input came through 10 kohm from the ramp source, and
when the hysteresis switch closes, h jumps from the tail's level (0.35 V) to o (0.82 V) and
kicks vin2 through XM1H's gate-drain capacitance: +12.8 mV for under 1 ns at fast, just at
that moment (0.5039 V before it, 0.5167 V read; a probe of the same deck saving h2, o2 and
vin2). VTH+ was read 13 mV high, so the front end's VINT never crossed "VREF + VTH+ offset" after
the midpoint between its pulses: it fired at VINT - VREF = +2.3 mV, under the +11 mV read. The
switch had kicked before; the PMOS half made the kick larger. On the real circuit VINT carries
2.4 pF and the same charge moves it under 0.1 mV.

Fix (benches/comp.sp and benches/comp_mm.sp): the measured node vin2 (vin in comp_mm) is now
the ramp source's side of the 10 kohm, and the comparator's input is the node behind it. The
measurement files and their tests are unchanged.

Runs after the fix (`signoff sim signoff/tomeli.toml comp --corner tt,slow,fast -j 3` and
`... comp_mm --corner tt,slow,fast -j 4`, schematic): delay_ns 48.85 / 56.22 / 46.57 at tt /
slow / fast, hyst_mv 33.4 / 32.4 / 35.8; comp_mm hysteresis 26.0 to 42.1 mV over 90 samples,
VTH- at least 148 mV above the static VRST.

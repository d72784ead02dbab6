# tomeli_gmsw layout: first DRC and LVS runs

Seen: the first tomeli_gmsw drawn by layout/gm.py (`signoff run build/gm/gmsw.toml --only
drc,lvs`, a scratch configuration of the cell alone) failed DRC on pSD.b (12), LU.a (10) and
M1.b (5), and LVS with the 36 PMOS of the mirror band on a well of their own.

Cause: (1) a tall tie (16 um) spreads its contacts over its height, so its metal1 began 30 nm
above the end of the stub that joins it to its rail's track: the well tie of the PMOS mirror,
and the substrate tie of the IGM array, were open (LVS) and left a metal1 notch (M1.b);
(2) PMOS columns with a spine or a dummy between them left pSD gaps of 40 to 280 nm (pSD.b);
(3) the PMOS mirror row, 70 um long, had ties at its ends only (LU.a: 20 um at most).

Fix, in layout/gm.py (layout/kit.py unchanged): a metal1 bridge from each tie's stub into the
tie; pSD closed across gaps under 320 nm after placement; a third tie in the middle of the PMOS
mirror row. Then DRC clean and LVS matched.

Seen next, in a scratch run of the whole core (layout/tomeli_core.py with this cell): one M3.b
where the core's 380 nm via pad on a joined pin came 200 nm from this cell's next port spine
(spines sit at the 520 nm pitch), then M4.d (pin area) after the pins moved to metal4. Fix: the
pins on metal4 over a via3 on each port spine, 600 nm tall, neighbours alternating in height by
1.2 um. Then the core's DRC is clean and its LVS matches.

# tomeli_gmsw layout: compacting the Gm half

Seen: the first tomeli_gmsw (four bands of arrays, 69.4 x 72.4 um = 5,025 um2) sat under the
75.2 um wide DAC half and left the core at 75.2 x 194.2 um = 14,605 um2 (`make layout`, the DAC
of 75.2 x 112 um) against the 10,000 um2 goal. Its third band (cascodes, switches, SHORT
inverter) was 2.7 um tall and 45 um wide, with a routing channel of its own; each array kept
0.6 um from its neighbour on top of its own 0.28 um clearance.

Cause: the band plan, not the devices. A band is as tall as its tallest array and every band
adds a channel (0.94 um plus 0.52 um a track).

Fix, in layout/gm.py (layout/kit.py unchanged), each step checked with `signoff run
build/gmlay/gmsw.toml --only drc,lvs` (a scratch copy of the cell's configuration):
1. three bands: PMOS mirror, bias mirror and SHORT inverter's PMOS; NMOS mirror, followers and
   pair with triode pair as two 10 um units a column (same common-centroid order P K N L L N K
   P, dummies at the ends); IGM mirror with the small parts. Ties shared by neighbouring arrays
   where no device is left over 20 um from one (LU.a, LU.b as the kit's deck judges them: a
   region passes if any part of it is within 20 um). 74.8 x 65.6 um.
2. no gap between arrays (each keeps 0.28 um clear past its own shapes; 1.4 um where the well
   changes); the BR replica (10 um) moved to the 20.9 um band, so the top band is 8.7 um tall:
   74.9 x 59.4 um.
3. top band reordered (the inverter's tie serves the NMOS cascodes; a tie at the PMOS cascodes'
   end): 74.9 x 58.9 um. The inverter's tie is over 20 um from the right part of XCN2, which now
   has a tie of its own at the array's end (doc/notes/gm-cascode-substrate-tie.md).
4. the always-off and always-on switch dummies' gates routed down to the rail's track in place
   of VDD and VSS tracks in the top channel: 74.9 x 57.9 um = 4,339 um2.
All four DRC clean and LVS matched. The core (`make layout`, then `signoff run signoff/core.toml
--only drc,lvs`): 75.2 x 163.9 um = 12,324 um2 with the DAC half then 101.6 um tall, 75.2 x 158.1
um = 11,891 um2 with it at 95.8 um; both DRC clean and LVS matched.

Tried without gain (plan heights from kit.place, not drawn): the six orders of the three bands,
and every order of one band's arrays with the others held, band by band, twice over; each single-device column of the bias and cascode parts upside down
(1,024 combinations); the pair's columns with K outside or upside down (32). None gave less
than 57.9 um at a width of at most 75.2 um. Moving the 8 um devices (IGM mirror, VCN replica)
out of the top band would cut it to 2.7 um but needs about 32 um more width in the other bands:
a wider core costs more than it saves.

Limit: the DAC half alone was 7,200 to 8,400 um2 while this was drawn (75.2 um wide), so the
10,000 um2 goal would leave the Gm half under 2,800 um2 with the gap between the halves; its
gates alone take about 2,200 um2 (36 PMOS units of 3u x 7.5u, 8 of 8u x 10u, 8 of 4u x 10u).

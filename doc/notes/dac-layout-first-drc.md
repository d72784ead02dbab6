# dac layout: first DRC and LVS run

Seen: the first tomeli_dac drawn by layout/dac.py failed DRC on pSD.b, pSD.c, pSD.i, M2.c1,
M3.c1, V2.c1, M2.d, LU.a, NW.b, NW.b1 and NBL.d, and LVS on 8 PMOS bodies on wells of their own
(`signoff run build/dac/dac.toml --only drc,lvs`, a scratch configuration of the DAC alone).

Cause: pSD drawn per PMOS column 0.1 um around its active (the kit asks 0.18 um around p+
active and 0.30 um past a PFET gate, and 0.31 um between pSD shapes); square via pads with no
end-cap on the track or spine that ends at them; tracks of one via too small; one NWell per
array, so the pull-up PMOS of each bit sat in an untied well, 1.8 um rules apart from its
neighbours.

Fix: pSD 0.30 um past the columns' sides and 0.18 um past their ends (neighbours merge); tracks
and spines run 0.3 um past their last via; one NWell over each run of PMOS arrays in a band, with
the ties at its ends. Then DRC clean and LVS matched.

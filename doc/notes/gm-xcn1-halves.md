# tomeli_gm: XCN1 written as one 17u device, drawn as two 8.5u halves

Seen: at fast (ff, 1.32 V, 70 C) the extracted core's zero-input current at code 32 (inputs
shorted, OUT held at 0.45 V, ideal 50 nA into IGM) was -1.076 nA at 70 C and -0.702 nA at 60 C:
+0.37 nA over the 10 C step. The schematic gave +0.282 and +0.271 nA, -0.01 nA. Node voltages
agreed to 0.2 mV everywhere but Q4, XCN1's source: 0.2114 V extracted against 0.2207 V.

Cause: the schematic's XCN1 was one w=17u l=4u device; layout/gm.py draws it as two w=8.5u
halves about XCN2, and extraction reads two. The kit's model is not width-additive there: XCN1
works in triode at 30 to 40 mV, and two 8.5u devices pass a different current from one 17u
device at the same bias. The same schematic with two 8.5u halves reproduced the extracted
figures (-1.086 / -0.714 nA). The earlier sizing sweeps of XCN1 (doc/attempts/gm-drift-1.md)
were made on the 17u form, so the drawn stage's drift at fast sits about 0.37 nA higher than
they showed; it is the constant part of the model's drift_na at fast.

Fix: spice/tomeli_gm.sp writes XCN1 as the two halves that are drawn (XCN1a, XCN1b). The size is
not changed. Scratch decks outside the tree (plain ngspice, the kit's ff corner with res and cap
bcs, core alone, dc operating points at 70 and 60 C).

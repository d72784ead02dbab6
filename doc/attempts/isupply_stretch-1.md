# isupply_stretch, attempt 1: four output copies a side instead of five

Row: isupply_stretch (stretch, conv.isupply_ua at most 2.0 uA at tt, 1 mA load).

Starting point: 2.34 uA (`signoff sim signoff/tomeli.toml conv --corner tt --at iload=1e-3`,
schematic, the sizes of this commit, calibrated code 30).

Change tried, on a copy of spice/ outside the tree: K = 4 output copies a side in tomeli_gm
(XOP5 and XON5 removed), and the triode pair widened from 0.85u/40u to 5u/40u so that the
degeneration falls and Gm returns to about 4 uS. The supply of the Gm falls by one copy a side,
2 x 111 nA.

Figures of the copy (schematic; gm bench, `signoff sim` on a configuration naming the copy, at
tt / ss, 0 C, 1.08 V / fast):

| figure | five copies (this commit) | four copies, triode 5u/40u |
|---|---|---|
| Gm (uS) | 3.97 / 4.07 / 3.53 | 4.10 / 4.16 / 3.71 |
| Gm at 50 mV against Gm at 0 (%) | -0.31 / -1.06 / +1.42 | -1.26 / -1.67 / -0.75 |
| core supply (uA) | 1.51 / 1.37 / 1.63 | 1.29 / 1.17 / 1.39 |
| isupply at tt, 1 mA (conv) | 2.34 uA | 2.15 uA |

Outcome: missed (2.15 uA against 2.0). Not adopted: it saves 0.19 uA, leaves the stretch row
missed, and spends most of the compression budget (2% at 50 mV, architecture section 5) that the
relative-error budget counts on, before any sample's spread. The comparator's share is tried
separately (doc/notes/isupply-stretch.md). The rest of the supply is the bench's 100 nA bias
input, the mirror tree's inner branch and the levels' static branches, which set VREF and the
reset level.

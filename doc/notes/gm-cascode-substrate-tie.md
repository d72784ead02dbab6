# tomeli_gmsw: the right part of XCN2 over 20 um from a substrate tie

Seen: the drawn core (`make layout`, commit f885fc3) passed `signoff run signoff/core.toml`'s DRC,
yet the right part of XCN2, the 12u/4u NMOS cascode in the middle of the NMOS cascode array, lay
21.25 um from the nearest substrate tie, at (55.265, 138.324) in tomeli_core (layout/latchup.py on
that commit's layout). LU.b: each part of N+Activ outside NWell within 20 um of a pSD tie.

Cause: the array (dummy, XCN1 half, XCN2, XCN1 half, dummy, 30 um long) had no tie of its own and
leaned on the SHORT inverter's tie at its left end, 32 um from its right end. The kit's LU.b deck
keeps a whole N+ region if any part of it is within 20 um of a tie, and the array's active is one
region, so the kit's deck and signoff's DRC passed it.

Fix: a substrate tie at the array's right end (layout/gm.py, `ncas ... .tap()`); the band ends
6.5 um inside the core's edge with it, so the size is unchanged (75.2 x 190.5 um). layout/latchup.py, run by
`make test` on a copy of the core drawn in build/test/, measures the Euclidean distance from every
part of P+Activ in NWell (LU.a) and N+Activ outside NWell (LU.b) to the nearest contacted tie:
worst 18.285 um (LU.a) and 18.876 um (LU.b) after the fix. tests/layout/test_latchup.py tests it
on known cases and on the core drawn with the planted patch tests/faults/gm_cascode_tie_removed.patch
(the tie left out), which must miss LU.b.

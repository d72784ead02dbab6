# Planted circuit fault: crossed triode gates do not break gm_linearity

Tried: the triode pair's gates taken from the other side's input (XKP on GN, XKN on GP), on a
patched copy of the project, `signoff sim signoff/tomeli.toml gm --corner C --samples 0`.
Gm fell to about 1 uS but stayed linear: gm50_dev_pct -4.3% (tt), -5.6% (slow), -2.8% (fast),
inside gm_linearity's +-10%, so the row could not catch it. A 10x wider pair, a 10x wider pair
and triode pair, and a 4x wider reference diode stayed inside +-6% as well: the Krummenacher
stage keeps its linearity through most single slips.

Used instead: the triode pair's gates wired to the pair's drains (XKP on D1, XKN on D2), a
slip of one net name a device. The same runs give Gm 0.44 / 0.21 / 0.77 uS and gm50_dev_pct
+47% / +76% / +27% at tt / slow / fast (tests/faults/triode_gate_on_drain.patch).

# tomeli_gm: the first pair sizing sat in weak inversion (R1)

Seen: with a 2u/40u pair at 100 nA per side the gm table gave a pair gm/ID of about 14 to 21
(composite and top device), outside the 8 to 12 that R1 asks for, although the 50 mV
linearity on the bench was still -0.6% at tt.

Cause: 2.3 uA per square is moderate inversion for this NMOS (gm/ID = 10 needs about 5.5 uA
per square); the linearity on one bench at one corner does not show the weak-inversion tanh
limit that R1 describes at other corners.

Fix: pair 1u/40u (4.5 uA per square, composite gm/ID 11 from a DC sweep of the stack),
triode pair 0.85u/40u, K raised from 4 to 5 so that Gm stays near 4 uS (3.91 uS at tt). The
gm bench of the sign-off run gives -0.68% at tt, -1.08% at slow and +0.19% at fast.

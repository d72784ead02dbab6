# tomeli_gm: output offset three times its target (F1)

Seen: the first cut's core gave an output offset of 12.2 nA sigma at tt (12.3 slow, 11.4 fast)
over 30 fixed-seed samples of the gm bench, about 3 mV at the input; 3 sigma reached the DAC's
ends (about +-31 nA).

Cause: devices other than the pair. An estimate at the tt operating point (each device's VT
shifted by 1 mV with `alter ... delvto`, the change of the output current times the kit's
Pelgrom sigma, 3.9 mV um for NMOS and 2.2 mV um for PMOS; a scratch calculation, not a bench)
gave 14.1 nA sigma in all: NMOS output mirror 8.9 nA (2u/10u at gm/ID 13: its error is
13/7 of sigma(VT) at the input, since the degenerated pair gives only about 7 uS per uA of
output current), follower sinks 7.8 nA (0.5u/8u, weak inversion: their VT passes to the
input almost 1:1), PMOS loads 5.6 nA (their error gains K*gm/Gm, about 2), followers 3.4 nA,
pair and triode pair 3.1 nA, K copies 2.5 nA.

Fix: follower sinks 2u/32u (64 um2, same W/L), followers 160 um2, PMOS loads 6u/30u
(180 um2), K copies 3u/15u (45 um2 each, still separate instances), NMOS mirror 8u/40u
(320 um2). The same estimate gives 5.6 nA; the core_mm bench over 30 samples reads 5.21 nA
at tt, 5.23 slow, 4.74 fast, and its mean -/+ 3 sigma lie within -18.7 to +14.9 nA at every
corner (doc/design.md, tomeli_gm). Cost: the Gm's gate area grew from about 640 to 2,170 um2.

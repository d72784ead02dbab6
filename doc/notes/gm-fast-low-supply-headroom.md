# tomeli_gm: Gm low and expanding at ff, 70 C, 1.08 V

Seen: with the larger followers at W/L 0.4 (8u/20u), the gm bench at the crossing ff, 70 C,
1.08 V (`signoff sim signoff/tomeli.toml gm --corner fast --at vdd=1.08`) gave Gm 3.16 uS
(-21% from 4 uS) and gm50_dev_pct +3.6% (budget 2%).

Cause: the pair ran out of drain room. The followers shift the inputs down by only about
0.15 V there (hot, fast, and the body effect of a source at 0.9 V), so the pair's source
sat at 0.54 V and its drain, one PMOS VSG under VDD, at 0.71 V: 0.17 V across a pair stack
in strong inversion.

Fix: followers at W/L 0.1 (4u/40u, the same 160 um2), which shift about 50 mV more: the pair
keeps 0.22 V at that crossing (0.27 V at slow, where the tail still has 0.25 V). Gm 3.46 uS
and +0.24% there; 3.97 / 4.02 / 3.67 uS at tt / slow / fast.

# tomeli_comp: hysteresis 0.9 mV above its floor at the slow corner

Seen: the first comp_mm run (`signoff sim signoff/tomeli.toml comp_mm --corner slow --samples 30`)
gave hyst_mv from 15.91 to 25.53 mV (row comp_hyst: 15 to 60 mV); tt 19.06 to 28.08, fast 22.57
to 32.02.

Cause: the hysteresis device XM1H was the same size as XM1, so VTH+ - VTH- = n*UT*ln2, about
20 mV at 0 C, with 2.2 mV sigma from the mismatch of XM1H against XM1.

Fix: XM1H 1.5u/1u (VIN side 2.5 times stronger once fired): n*UT*ln2.5, about 30 mV at tt. With it
(scratch runs over the same 30 seeds) slow 22.4 to 34.9 mV and fast 29.8 to 40.6 mV; the block
bench's dead time fell from 121.1 to 119.7 ns, because the release comes earlier on the reset.

# conv: vopen_mv read 71 mV at 1 mA against a dipping "static" VRST

Seen: the first whole-circuit conv run at tt, 1 mA, printed vopen_mv = 71 mV, while the
integrator's block bench gave +0.9 mV.

Cause: the measurement, not the reset. It took the static VRST as the level's average
40 to 90% into the period after a reset. After each reset the idle level of tomeli_integ dips
by about 110 mV (the 74 boost units' drains recharge from VRST) and needs about 3 us to
recover, so at 1 mA (a 3 us period) it never settles, and the window read the dip (0.26 to
0.32 V) instead of the DC level (0.372 V). VINT at the switch's opening was 0.375 V.

Fix: conv reads the static VRST from a twin tomeli_integ in the same deck (its own
tomeli_bias, RST held low), whose level is the undisturbed DC value at the same corner.
The dip itself is harmless while the switch is open (the boost sets the level again at every
reset), and is listed as a polish item in signoff/pending.

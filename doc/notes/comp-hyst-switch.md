# tomeli_comp: hysteresis fell to 10.9 mV at slow with the higher VREF

Seen: with VREF's resistor in rhigh (doc/attempts/rel_error-6.md) the slow corner's VREF rose
from about 0.75 to 0.81 V, and comp_mm at slow gave a hysteresis of 10.9 mV at sample 24 (row
comp_hyst, 15 to 60 mV; 21.6 mV at the same sample with VREF at 0.75 V), 17 to 19 mV at the
next three; tt and fast did not move (`signoff run signoff/tomeli.toml -j 6`, comp_mm,
schematic).

Cause: the hysteresis device XM1H joins the VIN side through XSH, a minimum NMOS switch from o
to h with its gate on f. With the input common mode at 0.81 V, o sits about one PMOS VSG under a
1.08 V supply, near 0.6 V, so XSH's VGS is under 0.5 V at ss, 0 C: about its VT. The switch then
passes only part of XM1H's current and the threshold shift nUT ln 2.5 shrinks, most in the
samples whose XSH or XM1H lies high.

Fix (spice/tomeli_comp.sp): XSHP, a PMOS of the same size from o to h with its gate on pb (f's
complement), makes XSH a transmission gate. Scratch copies of the project, `signoff sim
signoff/tomeli.toml comp_mm --corner slow --samples 30 -j 2`, schematic: hysteresis 26.0 to 39.0
mV with the transmission gate; 22.5 to 35.3 mV with XSH widened to 0.6 um instead; 22.7 to 35.1 mV
with the old switch and a resistor of half rhigh, half rppd (VREF lower at slow).

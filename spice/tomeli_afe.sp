* tomeli_afe: the whole analog front end of the Tomeli charge meter (all analog blocks)
*
* Ports: VDD VSS INP INN IBIAS SHORT HOLD D0 D1 D2 D3 D4 D5 PULSE
*   INP, INN   the external 50 ohm shunt's supply end and load end
*   IBIAS      100 nA bias current from outside (the bench, in the SoC a reference block)
*   SHORT      1 = Gm inputs shorted (calibration); HOLD 1 = integrator held at VRST
*   D0..D5     DAC trim code (D5 = MSB), static while metering
*   PULSE      one pulse per Q = C*dV/(Gm*R) of load charge, to the SoC's counter
* Signal path: tomeli_core (inswitch, gm, dac) drives VINT; tomeli_integ holds the 2 pF and the
* reset level; tomeli_comp fires at VREF, resets VINT for a fixed width and emits PULSE.
* Bias: tomeli_bias gives IGM (Gm and DAC), ILVL (levels), ICMP (comparator).
* This is a level that decks .include; its leaf cells are listed in signoff/tomeli.toml.
* Estimated wire loads between blocks (macro about 150 um x 150 um, 0.2 fF/um of metal):
*   VINT 30 fF (150 um), RST 20 fF (100 um), VREF 20 fF (100 um), PULSE 10 fF (50 um to the
*   macro's edge); the bias lines carry their own estimates inside tomeli_bias.
.subckt tomeli_afe VDD VSS INP INN IBIAS SHORT HOLD D0 D1 D2 D3 D4 D5 PULSE
XB    VDD VSS IBIAS IGM ILVL ICMP tomeli_bias
XC    VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 VINT IGM tomeli_core
XI    VDD VSS VINT RST ILVL VREF tomeli_integ
XK    VDD VSS VINT VREF ICMP HOLD RST PULSE tomeli_comp
CWV   VINT VSS 30f
CWR   RST VSS 20f
CWF   VREF VSS 20f
CWP   PULSE VSS 10f
.ends tomeli_afe

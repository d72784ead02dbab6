* Analog front end
.subckt tomeli_afe VDD VSS INP INN IBIAS SHORT HOLD D0 D1 D2 D3 D4 D5 PULSE
XB    VDD VSS IBIAS IGM ILVL ICMP tomeli_bias
XC    VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 VINT IGM tomeli_core
XI    VDD VSS VINT RST ILVL VREF tomeli_integ
XK    VDD VSS VINT VREF ICMP HOLD RST PULSE tomeli_comp
* ---- estimated wire loads between blocks, 0.2 fF/um ----
CWV   VINT VSS 30f         $ 150 um
CWR   RST VSS 20f          $ 100 um
CWF   VREF VSS 20f         $ 100 um
CWP   PULSE VSS 10f        $ 50 um to the edge
.ends tomeli_afe

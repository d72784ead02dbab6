* Model stand-in: the core's output as a current, and its load on IGM
* igm, vmid, gout and cgm (.param) describe the core's output: I(VINT) = igm + gout (VINT - vmid)
* with cgm of capacitance;
* the kit diode takes IGM as the core's input diode does.
bgm   0 outc i = {igm} + {gout}*(v(outc) - {vmid})
cgm   outc 0 {cgm}
xgd   igm igm 0 0 sg13_lv_nmos w=1u l=8u

* Model core
xc    vmac 0 vdd inn short d0 d1 d2 d3 d4 d5 outc igm tomeli_core
* core output current as a voltage, for .noise
hn    nz 0 vsn 1

* Model DAC currents
.control
set numdgt = 10
* itl2 = 20, HOLD high: as search.ctl
option noopiter itl2=20
alter vsh dc = 0
alter vhs dc = 0
alter rhold = 1
alter vhold dc = $vmid
* 1. zero-input current at mid-ramp, SHORT high, at codes 0, 32 and 63: one sweep of the index
dc vidx 0 $ilast 1
wrdata codes.dat i(vsn)
* 2. the core's output capacitance and conductance at code 32 (index $i32)
alter vidx dc = $i32
ac lin 1 1k 1k
let x = abs(imag(i(vsn)))/(2*pi*1e3)*1e12
echo "ccore_pf = $&x"
let x = real(i(vsn))*1e9
echo "gac_ns = $&x"
.endc

* Model DAC code from a swept index
* the deck's bcode line maps the index v(xc) to the code on node cd
vidx  xc 0 dc 0
bk0   k0 0 v = floor(v(cd) + 0.25) - 2*floor((v(cd) + 0.25)/2)
bk1   k1 0 v = floor((v(cd) + 0.25)/2) - 2*floor((v(cd) + 0.25)/4)
bk2   k2 0 v = floor((v(cd) + 0.25)/4) - 2*floor((v(cd) + 0.25)/8)
bk3   k3 0 v = floor((v(cd) + 0.25)/8) - 2*floor((v(cd) + 0.25)/16)
bk4   k4 0 v = floor((v(cd) + 0.25)/16) - 2*floor((v(cd) + 0.25)/32)
bk5   k5 0 v = floor((v(cd) + 0.25)/32) - 2*floor((v(cd) + 0.25)/64)

* Model core stand-in
bgm   0 outc i = {igm} + {gout}*(v(outc) - {vmid})
cgm   outc 0 {cgm}
xgd   igm igm 0 0 sg13_lv_nmos w=1u l=8u

* Offset planting: extracted core (pair gates on xgm_gp)
.subckt tomeli_core VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 OUT IGM
X1 xgm_gp gp xgm_fp3 VSS sg13_lv_nmos w=4u l=10u
X2 xgm_d1 xgm_gp xgm_p1 VSS sg13_lv_nmos w=1u l=10u
X3 xgm_p1 xgm_gp xgm_p2 VSS sg13_lv_nmos w=1u l=10u
X4 xgm_d2 xgm_gn xgm_n1 VSS sg13_lv_nmos w=1u l=10u
X5 xgm_p2 xgm_gp xgm_p3 VSS sg13_lv_nmos w=1u l=10u
X6 xgm_p3   xgm_gp   xgm_s1 VSS sg13_lv_nmos w=1u l=10u
X7 xgm_gp IGM xgm_fs1 VSS sg13_lv_nmos w=2u l=8u
X8 xgm_s1 xgm_gp xgm_k1 VSS sg13_lv_nmos w=0.85u l=10u
X9 xgm_k1 xgm_gp xgm_k2 VSS sg13_lv_nmos w=0.85u l=10u
X10 xgm_k2 xgm_gp xgm_k3 VSS sg13_lv_nmos w=0.85u l=10u
X11 xgm_k3 xgm_gp xgm_tail VSS sg13_lv_nmos w=0.85u l=10u
X12 VDD xgm_d2 xgm_d1 VDD sg13_lv_pmos w=3u l=7.5u
Cw1 xgm_gp xgm_gn 3.1e-15
Cw2 VSS xgm_gp 2.1e-14
.ends tomeli_core

.subckt tomeli_other A B
X1 A xgm_gp B B sg13_lv_nmos w=1u l=1u
.ends tomeli_other

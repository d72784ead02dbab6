* Offset planting: schematic Gm (pair gates on GP)
.subckt tomeli_gm VDD VSS INP INM OUT IGM
XFP4 FP3 INP GP VSS sg13_lv_nmos w=4u l=10u
XFPS1 GP IGM FS1 VSS sg13_lv_nmos w=2u l=8u
XMP1 D1 GP P1 VSS sg13_lv_nmos w=1u l=10u
XMP2 P1 GP P2 VSS sg13_lv_nmos w=1u l=10u
XMP3 P2 GP P3 VSS sg13_lv_nmos w=1u l=10u
XMP4 P3 GP S1 VSS sg13_lv_nmos w=1u l=10u
XMN1 D2 GN N1 VSS sg13_lv_nmos w=1u l=10u
XKP1 S1 GP K1 VSS sg13_lv_nmos w=0.85u l=10u
XKP2 K1 GP K2 VSS sg13_lv_nmos w=0.85u l=10u
XKP3 K2 GP K3 VSS sg13_lv_nmos w=0.85u l=10u
XKP4 K3 GP TAIL VSS sg13_lv_nmos w=0.85u l=10u
XKN1 S2 GN L1 VSS sg13_lv_nmos w=0.85u l=10u
.ends tomeli_gm

.subckt tomeli_core VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 OUT IGM
XSW VDD VSS INP INN SHORT GP GN tomeli_inswitch
XGM VDD VSS GP GN OUT IGM tomeli_gm
.ends tomeli_core

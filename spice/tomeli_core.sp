* Transconductor core
* sub-blocks, paths relative to this file
.include tomeli_inswitch.sp
.include tomeli_gm.sp
.include tomeli_dac.sp
.subckt tomeli_core VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 OUT IGM
XSW   VDD VSS INP INN SHORT GP GN tomeli_inswitch
XGM   VDD VSS GP GN OUT IGMG tomeli_gm
XRG   IGM IGMG VSS rppd w=0.5u l=70u b=16  $ 0.63 Mohm: MA sees IGM x R over XMR, so the LSB falls with T as Gm does
XDAC  VDD VSS OUT D0 D1 D2 D3 D4 D5 IGM tomeli_dac
.ends tomeli_core

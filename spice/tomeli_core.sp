* tomeli_core: the transconductor core (the cell to be drawn): input switches, Gm and DAC
*
* Ports: VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 OUT IGM
*   INP, INN   shunt ends (within 50 mV of VDD)
*   SHORT      1 = inputs shorted for calibration (tomeli_inswitch)
*   D0..D5     DAC code (static while metering)
*   OUT        current output into the integrator node VINT
*   IGM        50 nA from tomeli_bias into the Gm's reference diode; its gate node is the DAC's
*              reference, so the LSB follows the Gm's tail current (R5)
* Net current into OUT at zero input: Gm*Vos + (32 - code)*LSB + leakage.
* Its subcircuits are in the files of their names, included here (paths relative to this
* file) so that the cell's schematic is complete for sign-off.
.include tomeli_inswitch.sp
.include tomeli_gm.sp
.include tomeli_dac.sp
.subckt tomeli_core VDD VSS INP INN SHORT D0 D1 D2 D3 D4 D5 OUT IGM
XSW   VDD VSS INP INN SHORT GP GN tomeli_inswitch
XGM   VDD VSS GP GN OUT IGM tomeli_gm
XDAC  VDD VSS OUT D0 D1 D2 D3 D4 D5 IGM tomeli_dac
.ends tomeli_core

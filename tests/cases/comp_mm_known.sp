comp_mm measurement, known answer: thresholds 0.66 / 0.63 V on VREF 0.65 V and VRST 0.37 V
* expect vth_hi 0.66
* expect vth_lo 0.63
* expect vth_off_mv 10.0
* expect hyst_mv 30.0
* expect vth_lo_vrst_mv 260.0
* VIN rises at 5 mV/us from 0.53 V (2 us) to 0.73 V (42 us) and falls back to 0.55 V (78 us);
* RST starts high and falls at 1 us (power-up, to be skipped), rises at VIN = 0.66 V (28 us) and
* falls at VIN = 0.63 V on the way down (62 us). RST's other edge in place of the one measured
* reads 0.63 for VTH+ and no VTH-.
.csparam vsupply=1.2
.subckt known_integ
vs vrst 0 0.37
.ends
xi known_integ
vi vin 0 pwl(0 0.53 2u 0.53 42u 0.73 78u 0.55)
vf vref 0 0.65
vr rst 0 pwl(0 1.2 1u 1.2 1.001u 0 28u 0 28.001u 1.2 62u 1.2 62.001u 0)
.control
tran 10n 78u
.endc
.include ../../benches/meas/comp_mm.ctl
.end

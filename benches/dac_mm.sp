dac_mm: trim DAC steps, bit weights and carry DNL from twelve operating points
* View: the schematic of tomeli_dac (spice/tomeli_dac.sp), not the extracted core. Through the
* extracted tomeli_core each of the twelve operating points costs about 1.5 s of gmin stepping
* (the model bench's decks at tt), about 20 s a run against 0.55 s here, some 30 core-minutes
* over the 91 runs, which CI's time does not hold. The extracted core's DAC is judged by the
* model (residual, the search on measured codes) and core_mm. IGM reaches the reference diode
* through a copy of the core's XRG, as in the core.
.csparam vsupply={vdd}
.include $ROOT/spice/tomeli_dac.sp
vdd  vdd 0 {vdd}
ig   0 igs 50n
rg   igs 0 1g
vmg  igs iref 0
xrg  iref igmg 0 rppd w=0.5u l=70u b=16
xref igmg igmg 0 0 sg13_lv_nmos w=1u l=8u
vout out 0 0.52
vw1  s0 0 0
vw2  s1 0 0
vw4  s2 0 0
vw8  s3 0 0
vw16 s4 0 0
vw32 s5 0 0
xi0  d0 s0 vdd 0 sg13g2_inv_1
xi1  d1 s1 vdd 0 sg13g2_inv_1
xi2  d2 s2 vdd 0 sg13g2_inv_1
xi3  d3 s3 vdd 0 sg13g2_inv_1
xi4  d4 s4 vdd 0 sg13g2_inv_1
xi5  d5 s5 vdd 0 sg13g2_inv_1
xdac vdd 0 out d0 d1 d2 d3 d4 d5 iref tomeli_dac
.save i(vout)
.control
* nA currents, pA differences: abstol well below its 1 pA default
* direct Newton never converges on this DAC: straight to gmin stepping
option abstol=1e-14 noopiter
.endc
.include $ROOT/benches/meas/dac_mm.ctl
.end

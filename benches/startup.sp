startup: first pulse after power-up in the logic's reset state (R3)
* VDD and IBIAS ramp from 0 in 10 us with SHORT and HOLD high (kit inverters fed from the
* ramping supply, as the calibration logic's reset state); both fall at 1 ms (2 ns edges), as
* the logic does at the end of calibration. 100 uA load through the 50 ohm shunt from the start.
* DAC code 29 (see benches/conv.sp). PULSE into a kit inverter and 50 fF.
* Prints: first_pulse_us  first PULSE rising through VDD/2 after HOLD falls through VDD/2
.csparam vsupply={vdd}
.include $ROOT/spice/tomeli_afe.sp
vdd   vdd 0 pwl(0 0 10u {vdd})
rsh   vdd inn 50
iload inn 0 pwl(0 0 10u 100u)
ibias vdd ibias pwl(0 0 10u 100n)
rbias vdd ibias 1g
* SHORT and HOLD: inverters whose inputs rise at 1 ms
vhs   hsrc 0 pwl(0 0 1m 0 1.000002m {vdd})
xih   hold hsrc vdd 0 sg13g2_inv_1
xis   short hsrc vdd 0 sg13g2_inv_1
* code 29 = 011101b: inverter inputs tied to the ramping supply (0) or ground (1)
xd0   d0 0 vdd 0 sg13g2_inv_1
xd1   d1 vdd vdd 0 sg13g2_inv_1
xd2   d2 0 vdd 0 sg13g2_inv_1
xd3   d3 0 vdd 0 sg13g2_inv_1
xd4   d4 0 vdd 0 sg13g2_inv_1
xd5   d5 vdd vdd 0 sg13g2_inv_1
xdut  vdd 0 vdd inn ibias short hold d0 d1 d2 d3 d4 d5 pulse tomeli_afe
xload pl pulse vdd 0 sg13g2_inv_1
cload pulse 0 50f
.save v(pulse) v(hold) v(xdut.vint)
.control
tran 100n 1.3m 0 200n
.endc
.include $ROOT/benches/meas/startup.ctl
.end

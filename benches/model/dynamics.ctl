* Model dynamics
.control
set numdgt = 10
* itl2 = 20 and HOLD high (the comparator's latch cleared): 30 % less time, the core's
* currents within 1.3 pA (tt); the core does not see HOLD
option noopiter itl2=20
alter rhold = 1
alter vhs dc = 0
alter vhold dc = $vmid
* 1. SHORT low: the Gm curve at mid-ramp, 0 to 55 mV (50 ohm, 0 to 1.1 mA), every temperature
alter vsh dc = $vdd
dc iload 0 1.1m 25u temp $tlist
wrdata gm.dat i(vsn)
* 2. VINT at the ramp's ends, zero load, every temperature: the core's output conductance
dc vhold $vlo $vhi $vst temp $tlist
wrdata gout.dat i(vsn)
* 3. the core's output capacitance at the calibrated code, mid-ramp, zero load (1 kHz)
alter vhold dc = $vmid
ac lin 1 1k 1k
let x = abs(imag(i(vsn)))/(2*pi*1e3)*1e12
echo "ccore_pf = $&x"
* 4. output current noise at mid-ramp, zero load, in A/sqrt(Hz) on nz (vhold is only the
*    analysis's nominal input)
noise v(nz) vhold dec 10 1m 100k
setplot previous
wrdata noise.dat onoise_spectrum
echo "dynamics_done = 1"
.endc

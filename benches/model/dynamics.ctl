* Model dynamics
.control
set numdgt = 10
option noopiter
alter rhold = 1
alter vhs dc = $vdd
* 1. SHORT high: zero-input current at mid-ramp over the temperatures
alter vsh dc = 0
alter vhold dc = $vmid
dc temp $tlist
wrdata short.dat i(vsn)
* 2. SHORT low: the Gm curve at mid-ramp, 0 to 55 mV (50 ohm, 0 to 1.1 mA), every temperature
alter vsh dc = $vdd
dc iload 0 1.1m 25u temp $tlist
wrdata gm.dat i(vsn)
* 3. VINT at the ramp's ends, zero load, every temperature: the core's output conductance
dc vhold $vlo $vhi $vst temp $tlist
wrdata gout.dat i(vsn)
* 4. the core's output capacitance at the calibrated code, mid-ramp, zero load (1 kHz)
alter vhold dc = $vmid
ac lin 1 1k 1k
let x = abs(imag(i(vsn)))/(2*pi*1e3)*1e12
echo "ccore_pf = $&x"
* 5. output current noise at mid-ramp, zero load, in A/sqrt(Hz) on nz (vhold is only the
*    analysis's nominal input)
noise v(nz) vhold dec 10 1m 100k
setplot previous
wrdata noise.dat onoise_spectrum
echo "dynamics_done = 1"
.endc

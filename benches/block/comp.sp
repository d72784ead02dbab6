tomeli_comp block bench: reset loop on the 1 mA ramp, slow ramp for the static thresholds, HOLD, start-up
* Run: benches/block/run.sh comp (tt, 27 C; models and spice/*.sp are included
* ahead of this deck). Prints delay_ns, reset_ns, period_us, vth_hi, vth_lo, hysteresis, iavg_ua,
* hold_pulses, hold_rst_edges, start-up levels and the VREF kick.
*
* Instance 1 (reset loop): VINT = 2.35 pF charged by 200 nA (the 85 mV/us ramp of a 1 mA load); NMOS
*   reset switch W=4.7u L=0.13u to VRST = 0.35 V through 10 kohm; RST loaded by that switch gate + 30 fF.
*   HOLD1 (through a kit inverter) is high from power-up to 3 us, then low/high four times with VIN
*   low, and low after 7.2 us, when the loop runs free.
* Instance 2 (static): VIN from a PWL through 10 kohm, parked at 0.25 V during power-up, then up
*   0.60 -> 0.70 V and down 0.70 -> 0.58 V at 4 mV/us; HOLD2 low; RST2 loaded as RST1.
* Supplies ramp 0 -> VDD in 2 us. Each ICMP (50 nA) comes from a PMOS mirror output on that
*   instance's own VDD, as from the bias tree, so i(vd1) counts ICMP; the mirror's reference diode
*   sits on a separate supply vddb. VREF: 0.65 V behind 1 Mohm. PULSE: kit inverter + 50 fF.
* Max time step 1 ns: with 10 ns steps the latch was seen to flip spuriously and the run stopped
*   with 'timestep too small' (doc/notes/comp-timestep.md).
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e12
.param vdd=1.2
vd1  vdd1 0 pwl(0 0 2u {vdd})
vd2  vdd2 0 pwl(0 0 2u {vdd})
vdl  vddl 0 pwl(0 0 2u {vdd})
vdb  vddb 0 pwl(0 0 2u {vdd})
vrst vrst 0 0.35
vref vref0 0 0.65

* ---- instance 1: the reset loop ----
rb1  pd1 0 16.8meg
xpd1 pd1 pd1 vddb vddb sg13_lv_pmos w=1u l=4u
xpo1 icm1 pd1 vdd1 vdd1 sg13_lv_pmos w=1u l=4u
vsi1 icm1 icmp1 0
rr1  vref0 vref1 1meg
cint vint1 0 2.35p
iint 0 vint1 pwl(0 0 2u 200n)
xsw  vint1 rst1 vrs1 0 sg13_lv_nmos w=4.7u l=0.13u
rrs  vrs1 vrst 10k
cr1  rst1 0 30f
vh1  hsrc1 0 pwl(0 0 3u 0 3.001u 1.2 3.4u 1.2 3.401u 0 4u 0 4.001u 1.2 4.4u 1.2 4.401u 0 5u 0
+ 5.001u 1.2 5.4u 1.2 5.401u 0 6u 0 6.001u 1.2 6.4u 1.2 6.401u 0 7.2u 0 7.201u 1.2)
xh1  hold1 hsrc1 vddl 0 sg13g2_inv_1
xc1  vdd1 0 vint1 vref1 icmp1 hold1 rst1 pulse1 tomeli_comp
xpl1 py1 pulse1 vddl 0 sg13g2_inv_1
cp1  pulse1 0 50f

* ---- instance 2: slow ramp, static thresholds, start-up with HOLD low ----
rb2  pd2 0 16.8meg
xpd2 pd2 pd2 vddb vddb sg13_lv_pmos w=1u l=4u
xpo2 icmp2 pd2 vdd2 vdd2 sg13_lv_pmos w=1u l=4u
rr2  vref0 vref2 1meg
vr2  vsrc2 0 pwl(0 0.25 10u 0.25 12u 0.60 37u 0.70 40u 0.70 70u 0.58 72u 0.25 75u 0.25)
rv2  vsrc2 vin2 10k
xh2  hold2 vddl vddl 0 sg13g2_inv_1
xc2  vdd2 0 vin2 vref2 icmp2 hold2 rst2 pulse2 tomeli_comp
xsw2 0 rst2 0 0 sg13_lv_nmos w=4.7u l=0.13u
cr2  rst2 0 30f
xpl2 py2 pulse2 vddl 0 sg13g2_inv_1
cp2  pulse2 0 50f

.tran 0.1n 75u 0 1n
.save v(vint1) v(rst1) v(pulse1) v(hold1) v(vin2) v(rst2) v(pulse2) v(vref1) i(vd1) i(vsi1)
.control
run
* static thresholds from the slow ramp (RST2 at VDD/2)
meas tran vth_hi find v(vin2) when v(rst2)=0.6 rise=1 td=10u
meas tran vth_lo find v(vin2) when v(rst2)=0.6 fall=1 td=10u
* start-up: instance 2 powered up with VIN low and HOLD low
meas tran rst_start find v(rst2) at=9u
meas tran pulse_start find v(pulse2) at=9u
* reset loop after HOLD1 falls at 7.2 us: second firing for delay and width, ten periods
meas tran tr2 when v(rst1)=0.6 rise=2 td=8u
meas tran tr12 when v(rst1)=0.6 rise=12 td=8u
meas tran tf2 when v(rst1)=0.6 fall=2 td=8u
meas tran tc2 when v(vint1)=$&vth_hi rise=2 td=8u
meas tran iq avg i(vd1) from=$&tr2 to=$&tr12
meas tran iicmp avg i(vsi1) from=$&tr2 to=$&tr12
meas tran vmin2 min v(vint1) from=$&tr2 to=$&tf2
meas tran vref_max max v(vref1) from=8u to=75u
meas tran vref_min min v(vref1) from=8u to=75u
* HOLD test (instance 1, 0 to 7.3 us: power-up with HOLD high, then four HOLD pulses, VIN low):
* PULSE edges (must be 0) and RST edges after 2.5 us (RST follows HOLD: 9 edges)
let hold_pulses = 0
let hold_rst_edges = 0
let pp = 0
let pr = 1
let k = 0
let n = length(time)
while k < n
  if time[k] > 7.3e-6
    break
  end
  let cp = 0
  if v(pulse1)[k] > 0.6
    let cp = 1
  end
  let cr = 0
  if v(rst1)[k] > 0.6
    let cr = 1
  end
  if cp <> pp
    let hold_pulses = hold_pulses + 1
  end
  if time[k] > 2.5e-6
    if cr <> pr
      let hold_rst_edges = hold_rst_edges + 1
    end
  end
  let pp = cp
  let pr = cr
  let k = k + 1
end
let delay_ns = (tr2 - tc2)*1e9
let reset_ns = (tf2 - tr2)*1e9
let dead_ns = delay_ns + reset_ns
let period_us = (tr12 - tr2)/10*1e6
let iavg_ua = -iq*1e6
let icmp_na = iicmp*1e9
let vth_offset_mv = (vth_hi - 0.65)*1e3
let vth_hyst_mv = (vth_hi - vth_lo)*1e3
let vth_lo_vrst_mv = (vth_lo - 0.35)*1e3
let vref_kick_mv = (vref_max - vref_min)*1e3
echo "vth_hi = $&vth_hi"
echo "vth_lo = $&vth_lo"
echo "vth_offset_mv = $&vth_offset_mv"
echo "vth_hyst_mv = $&vth_hyst_mv"
echo "vth_lo_vrst_mv = $&vth_lo_vrst_mv"
echo "delay_ns = $&delay_ns"
echo "reset_ns = $&reset_ns"
echo "dead_ns = $&dead_ns"
echo "period_us = $&period_us"
echo "iavg_ua = $&iavg_ua"
echo "icmp_na = $&icmp_na"
echo "vint_min_reset = $&vmin2"
echo "vref_kick_mv = $&vref_kick_mv"
echo "hold_pulses = $&hold_pulses"
echo "hold_rst_edges = $&hold_rst_edges"
echo "rst_start = $&rst_start"
echo "pulse_start = $&pulse_start"
.endc
.end

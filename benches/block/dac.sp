tomeli_dac block bench: codes, single bits, output resistance, IGM scaling, leakage, supply current
* tt, 1.2 V, 27 C (the run adds models and every spice/*.sp).
* IGM reference as in the core: 50 nA from the bias tree through XRG into an NMOS diode W=1u L=8u;
* IREF is XRG's top. OUT is the integrator node, held here by a voltage source at 0.5 V (stepped 0.3 .. 0.75 V
* for the output resistance); the current into that source is the DAC's net current into VINT.
* D0..D5 come from kit inverters (sg13g2_inv_1, own supply) driven by the complements s0..s5:
* DC values for the operating points, PWL edges (code 31 -> 32 at 40 us) for the transient.
* Printed: lsb_na (mean step, (I(0) - I(63)) / 63), i_code*_na, i_bit*_na (each bit alone,
* against code 0), dnl_31_32_lsb, rout_gohm (worst small-signal resistance at OUT = 0.30,
* 0.35 .. 0.75 V over codes 0 31 32 33 63, from 1 mHz ac), ioff_pa (current out of OUT through the six off bits' cascodes at code 0, 27 and 70 C),
* lsb_ratio_60_40, idd_ua (average VDD current from the transient, code 32, after 20 us).
.option method=gear reltol=1e-4
.param vdd=1.2
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
igm  0 iref 50n
xrg  iref igmg 0 rppd w=0.5u l=70u b=16
xref igmg igmg 0 0 sg13_lv_nmos w=1u l=8u
vout out 0 dc 0.5 ac 1
* complements of the code bits; transient: code 31 until 40 us, then code 32 (1 ns edges)
vw1 s0 0 dc 0 pwl(0 0 40u 0 40.001u {vdd})
vw2 s1 0 dc 0 pwl(0 0 40u 0 40.001u {vdd})
vw4 s2 0 dc 0 pwl(0 0 40u 0 40.001u {vdd})
vw8 s3 0 dc 0 pwl(0 0 40u 0 40.001u {vdd})
vw16 s4 0 dc 0 pwl(0 0 40u 0 40.001u {vdd})
vw32 s5 0 dc 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)
xi0 d0 s0 vddl 0 sg13g2_inv_1
xi1 d1 s1 vddl 0 sg13g2_inv_1
xi2 d2 s2 vddl 0 sg13g2_inv_1
xi3 d3 s3 vddl 0 sg13g2_inv_1
xi4 d4 s4 vddl 0 sg13g2_inv_1
xi5 d5 s5 vddl 0 sg13g2_inv_1
xdac vdd 0 out d0 d1 d2 d3 d4 d5 iref tomeli_dac
.save i(vout) i(vdd)

.control
* nA currents and pA differences: tolerances well below the default 1 pA abstol
option reltol=1e-5 abstol=1e-14
set vd = 1.2
* a code is set on the inverter inputs: vw<weight> = vdd when that bit is 0
* --- static currents at OUT = 0.5 V ---
foreach code 0 31 32 33 63 1 2 4 8 16
  foreach w 1 2 4 8 16 32
    let sv = $vd * (1 - floor($code / $w) + 2 * floor($code / (2 * $w)))
    alter vw$w dc = $&sv
  end
  op
  let ii = i(vout) * 1e9
  set i_$code = "$&ii"
  destroy all
end
let lsb = ($i_0 - $i_63) / 63
echo "lsb_na = $&lsb"
echo "i_code0_na = $i_0"
echo "i_code31_na = $i_31"
echo "i_code32_na = $i_32"
echo "i_code33_na = $i_33"
echo "i_code63_na = $i_63"
let dnl = ($i_31 - $i_32) / lsb - 1
echo "dnl_31_32_lsb = $&dnl"
let dnl2 = ($i_32 - $i_33) / lsb - 1
echo "dnl_32_33_lsb = $&dnl2"
let ib = ($i_0 - $i_1) / lsb
echo "i_bit1_lsb = $&ib"
let ib = ($i_0 - $i_2) / lsb
echo "i_bit2_lsb = $&ib"
let ib = ($i_0 - $i_4) / lsb
echo "i_bit4_lsb = $&ib"
let ib = ($i_0 - $i_8) / lsb
echo "i_bit8_lsb = $&ib"
let ib = ($i_0 - $i_16) / lsb
echo "i_bit16_lsb = $&ib"
let ib = ($i_0 - $i_32) / lsb
echo "i_bit32_lsb = $&ib"
* --- output resistance: small-signal (1 mHz ac) at OUT = 0.30 .. 0.75 V, codes 0 31 32 33 63 ---
set rw = 1e6
foreach code 0 31 32 33 63
  foreach w 1 2 4 8 16 32
    let sv = $vd * (1 - floor($code / $w) + 2 * floor($code / (2 * $w)))
    alter vw$w dc = $&sv
  end
  set rc = 1e6
  foreach vo 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
    alter vout dc = $vo
    ac lin 1 1m 1m
    let r = 1e-9 / abs(real(i(vout)))
    if r < $rc
      set rc = "$&r"
    end
    destroy all
  end
  echo "rout_gohm_code$code = $rc"
  if $rc < $rw
    set rw = "$rc"
  end
end
alter vout dc = 0.5
echo "rout_gohm = $rw"
* --- leakage of the six off bits at code 0 (current out of OUT through their cascodes) ---
foreach w 1 2 4 8 16 32
  alter vw$w dc = $vd
end
op
let lk = 1e12 * (@n.xdac.xc0.nsg13_lv_nmos[ids] + @n.xdac.xc1.nsg13_lv_nmos[ids] + @n.xdac.xc2.nsg13_lv_nmos[ids] + @n.xdac.xc3.nsg13_lv_nmos[ids] + @n.xdac.xc4.nsg13_lv_nmos[ids] + @n.xdac.xc5.nsg13_lv_nmos[ids])
echo "ioff_pa = $&lk"
destroy all
set temp = 70
op
let lk = 1e12 * (@n.xdac.xc0.nsg13_lv_nmos[ids] + @n.xdac.xc1.nsg13_lv_nmos[ids] + @n.xdac.xc2.nsg13_lv_nmos[ids] + @n.xdac.xc3.nsg13_lv_nmos[ids] + @n.xdac.xc4.nsg13_lv_nmos[ids] + @n.xdac.xc5.nsg13_lv_nmos[ids])
echo "ioff_70c_pa = $&lk"
destroy all
set temp = 27
* --- LSB against IGM: 40 and 60 nA ---
foreach ig 40n 60n
  alter igm dc = $ig
  foreach w 1 2 4 8 16 32
    alter vw$w dc = $vd
  end
  op
  let ia = i(vout)
  set ia = "$&ia"
  destroy all
  foreach w 1 2 4 8 16 32
    alter vw$w dc = 0
  end
  op
  let lg = ($ia - i(vout)) / 63 * 1e9
  set lsb_$ig = "$&lg"
  destroy all
end
alter igm dc = 50n
echo "lsb_igm40_na = $lsb_40n"
echo "lsb_igm60_na = $lsb_60n"
let rat = $lsb_60n / $lsb_40n
echo "lsb_ratio_60_40 = $&rat"
* --- transient: code 31 -> 32 through the inverters; supply current at code 32 ---
tran 50n 80u
meas tran i31 avg i(vout) from=30u to=40u
meas tran i32 avg i(vout) from=70u to=80u
meas tran idd avg i(vdd) from=60u to=80u
let idd_ua = -idd * 1e6
let st = (i31 - i32) * 1e9
echo "tran_step_31_32_na = $&st"
echo "idd_ua = $&idd_ua"
.endc
.end

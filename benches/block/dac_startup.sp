tomeli_dac start-up bench
.option method=gear reltol=1e-4
.param vdd=1.2
.csparam vsup={vdd}
* DC for the ops; ramps set below
vdd  vdd  0 dc {vdd} pwl(0 0 1m {vdd})
igm  0 iref dc 50n pwl(0 0 1m 50n)
xrg  iref igmg 0 rppd w=0.5u l=70u b=16
xref igmg igmg 0 0 sg13_lv_nmos w=1u l=8u
vout out 0 dc 0.5
* bit complements, on VDD
ew1  s0 0 vdd 0 1
ew2  s1 0 vdd 0 1
ew4  s2 0 vdd 0 1
ew8  s3 0 vdd 0 1
ew16 s4 0 vdd 0 1
ew32 s5 0 vdd 0 1
xi0 d0 s0 vdd 0 sg13g2_inv_1
xi1 d1 s1 vdd 0 sg13g2_inv_1
xi2 d2 s2 vdd 0 sg13g2_inv_1
xi3 d3 s3 vdd 0 sg13g2_inv_1
xi4 d4 s4 vdd 0 sg13g2_inv_1
xi5 d5 s5 vdd 0 sg13g2_inv_1
xdac vdd 0 out d0 d1 d2 d3 d4 d5 iref tomeli_dac
.save i(vout) i(vdd)

.control
* nA currents: abstol well below its 1 pA default
option reltol=1e-5 abstol=1e-14
setplot const
let vd = vsup
let tol = 0
let iop = vector(64)
* band: 1 % of code 0
foreach w 1 2 4 8 16 32
  alter ew$w gain = 1
end
op
let const.tol = 0.01 * abs(i(vout))
destroy all
setplot const
let ina = tol * 100e9
echo "i_op_code0_na = $&ina"
let ina = tol * 1e9
echo "band_na = $&ina"
foreach code 1 32 63
  foreach w 1 2 4 8 16 32
    let sv = 1 - floor($code / $w) + 2 * floor($code / (2 * $w))
    alter ew$w gain = $&sv
  end
  * default op
  op
  let const.iop[$code] = i(vout)
  destroy all
  setplot const
  let ina = iop[$code] * 1e9
  echo "i_op_code{$code}_na = $&ina"
  * ramps from power off (uic)
  foreach ramp 1000 10
    let tr = $ramp * 1e-6
    let tend = tr + 2e-3
    let tmax = tr / 100
    alter @vdd[pwl] = [ 0 0 $&tr $&vd ]
    alter @igm[pwl] = [ 0 0 $&tr 50e-9 ]
    tran $&tmax $&tend 0 $&tmax uic
    * settled: last 0.2 ms
    let t1 = const.tend - 2e-4
    meas tran iend avg i(vout) from=$&t1 to=$&tend
    meas tran idd avg i(vdd) from=$&t1 to=$&tend
    * error, held above the band until the ramp ends
    let e = abs(i(vout) - const.iop[$code]) + 2 * const.tol * (time le const.tr)
    meas tran tset when e=$&const.tol fall=last
    let ina = iend * 1e9
    echo "i_code{$code}_ramp{$ramp}us_na = $&ina"
    let ina = (iend - const.iop[$code]) * 1e9
    echo "di_code{$code}_ramp{$ramp}us_na = $&ina"
    let ts = (tset - const.tr) * 1e6
    echo "tset_code{$code}_ramp{$ramp}us_us = $&ts"
    let iua = -idd * 1e6
    echo "idd_code{$code}_ramp{$ramp}us_ua = $&iua"
    destroy all
    setplot const
  end
end
* from source stepping's op, full supply
option noopiter gminsteps=0
alter @vdd[pwl] = [ 0 $&vd 1 $&vd ]
alter @igm[pwl] = [ 0 50e-9 1 50e-9 ]
foreach code 1 32 63
  foreach w 1 2 4 8 16 32
    let sv = 1 - floor($code / $w) + 2 * floor($code / (2 * $w))
    alter ew$w gain = $&sv
  end
  tran 20e-6 2e-3 0 20e-6
  meas tran ist find i(vout) at=0
  meas tran iend avg i(vout) from=1.8e-3 to=2e-3
  let ina = (ist - const.iop[$code]) * 1e9
  echo "di_code{$code}_srcstep_start_na = $&ina"
  let ina = (iend - const.iop[$code]) * 1e9
  echo "di_code{$code}_srcstep_end_na = $&ina"
  destroy all
  setplot const
end
.endc
.end

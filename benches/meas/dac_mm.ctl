* dac_mm measurement: shared by benches/dac_mm.sp and its tests (tests/cases/dac_mm_*.sp).
* Expects the vector vsupply (.csparam), the sources vw1 vw2 vw4 vw8 vw16 vw32 that drive the
* complements of the code bits (vsupply when the bit is 0), and vout, which holds OUT: i(vout)
* is the DAC's net current into OUT, (32 - code) x LSB for an ideal DAC.
* One operating point at codes 0, 1, 2, 4, 8, 16, 32, 31 and 63. With OUT held the sinks add, so
* every code's current is code 0's less its bits' currents; the 31 -> 32 carry and code 63 are
* also measured as they are, and the worst step and monotonic count the measured carry too.
* Prints in nA or LSB: lsb_na = (I(0) - I(63)) / 63; bitK_na = I(0) - I(2^K);
* dnl_31_32_lsb = (I(31) - I(32)) / LSB - 1; dnl_worst_lsb, the largest |step / LSB - 1| over the
* 63 steps; monotonic, 1 when every step I(k-1) - I(k) > 0; i_code0_na, i_code32_na,
* i_code63_na; superpos_lsb, measured I(31) less the sum of its bits, in LSB.
.control
* the accumulators live in the const plot, which every op plot sees
setplot const
let vd = vsupply
let iout = vector(64)
let meas = vector(9)
let meas[0] = 0
let meas[1] = 1
let meas[2] = 2
let meas[3] = 4
let meas[4] = 8
let meas[5] = 16
let meas[6] = 32
let meas[7] = 31
let meas[8] = 63
let m = 0
while const.m < 9
  let const.c = const.meas[const.m]
  foreach w 1 2 4 8 16 32
    let sv = const.vd * (1 - floor(const.c / $w) + 2 * floor(const.c / (2 * $w)))
    alter vw$w dc = $&sv
  end
  op
  let const.iout[const.c] = 1e9 * i(vout)
  let const.m = const.m + 1
end
setplot const
let i31m = iout[31]
let i63m = iout[63]
let c = 1
while c < 64
  let acc = iout[0]
  foreach w 1 2 4 8 16 32
    if floor(c / $w) - 2 * floor(c / (2 * $w)) > 0.5
      let acc = acc - (iout[0] - iout[$w])
    end
  end
  let iout[c] = acc
  let c = c + 1
end
let superpos = iout[31]
setplot const
let lsb = (iout[0] - i63m) / 63
if lsb = 0
  echo "Error: dac_mm measurement: no current step from code 0 to 63"
  quit 1
end
let dnlw = 0
let mono = 1
let k = 1
while k < 64
  let st = iout[k - 1] - iout[k]
  let d = abs(st / lsb - 1)
  if d > dnlw
    let dnlw = d
  end
  if st <= 0
    let mono = 0
  end
  let k = k + 1
end
let dnl3132 = (i31m - iout[32]) / lsb - 1
if abs(dnl3132) > dnlw
  let dnlw = abs(dnl3132)
end
if i31m - iout[32] <= 0
  let mono = 0
end
echo "lsb_na = $&lsb"
let b = iout[0] - iout[1]
echo "bit0_na = $&b"
let b = iout[0] - iout[2]
echo "bit1_na = $&b"
let b = iout[0] - iout[4]
echo "bit2_na = $&b"
let b = iout[0] - iout[8]
echo "bit3_na = $&b"
let b = iout[0] - iout[16]
echo "bit4_na = $&b"
let b = iout[0] - iout[32]
echo "bit5_na = $&b"
echo "dnl_31_32_lsb = $&dnl3132"
echo "dnl_worst_lsb = $&dnlw"
echo "monotonic = $&mono"
let i0 = iout[0]
let i32 = iout[32]
let i63 = i63m
echo "i_code0_na = $&i0"
echo "i_code32_na = $&i32"
echo "i_code63_na = $&i63"
let sp = (i31m - superpos) / lsb
echo "superpos_lsb = $&sp"
.endc

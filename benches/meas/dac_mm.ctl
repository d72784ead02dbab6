* dac_mm measurement: shared by benches/dac_mm.sp and its tests (tests/cases/dac_mm_*.sp).
* Expects the vector vsupply (.csparam), the sources vw1 vw2 vw4 vw8 vw16 vw32 that drive the
* complements of the code bits (vsupply when the bit is 0), and vout, which holds OUT: i(vout)
* is the DAC's net current into OUT, (32 - code) x LSB for an ideal DAC.
* Runs one operating point per code 0..63, then prints in nA or LSB: lsb_na = (I(0) - I(63)) / 63;
* bitK_na = I(0) - I(2^K); dnl_31_32_lsb = (I(31) - I(32)) / LSB - 1; dnl_worst_lsb, the
* largest |step / LSB - 1| over the 63 steps; monotonic, 1 when every step I(k-1) - I(k) > 0;
* i_code0_na, i_code32_na, i_code63_na.
.control
* the accumulators live in the const plot, which every op plot sees
setplot const
let vd = vsupply
let iout = vector(64)
let c = 0
while const.c < 64
  foreach w 1 2 4 8 16 32
    let sv = const.vd * (1 - floor(const.c / $w) + 2 * floor(const.c / (2 * $w)))
    alter vw$w dc = $&sv
  end
  op
  let const.iout[const.c] = 1e9 * i(vout)
  let const.c = const.c + 1
end
setplot const
let lsb = (iout[0] - iout[63]) / 63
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
let dnl3132 = (iout[31] - iout[32]) / lsb - 1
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
let i63 = iout[63]
echo "i_code0_na = $&i0"
echo "i_code32_na = $&i32"
echo "i_code63_na = $&i63"
.endc

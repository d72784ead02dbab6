* dac_mm measurement: shared by benches/dac_mm.sp and its tests (tests/cases/dac_mm_*.sp).
* Expects the vector vsupply (.csparam), the sources vw1 vw2 vw4 vw8 vw16 vw32 that drive the
* complements of the code bits (vsupply when the bit is 0), and vout, which holds OUT: i(vout)
* is the DAC's net current into OUT, (32 - code) x LSB for an ideal DAC.
* One operating point at codes 0, 63 and each major carry's two ends (2^k - 1 and 2^k, k = 0..5):
* with OUT held the sinks add, so every step c -> c+1 is the major carry of c's lowest zero bit,
* and the six carries measured as they are give every step's size.
* Prints in nA or LSB: lsb_na = (I(0) - I(63)) / 63; bitK_na = I(0) - I(2^K);
* dnl_31_32_lsb = (I(31) - I(32)) / LSB - 1; dnl_worst_lsb, the largest |step / LSB - 1| over the
* six carries; monotonic, 1 when every carry I(2^k - 1) - I(2^k) > 0; i_code0_na, i_code32_na,
* i_code63_na; superpos_lsb, measured I(31) less code 0 and its bits' currents, in LSB.
.control
* the accumulators live in the const plot, which every op plot sees
setplot const
let vd = vsupply
let iout = vector(64)
let meas = vector(12)
let meas[0] = 0
let meas[1] = 1
let meas[2] = 2
let meas[3] = 3
let meas[4] = 4
let meas[5] = 7
let meas[6] = 8
let meas[7] = 15
let meas[8] = 16
let meas[9] = 31
let meas[10] = 32
let meas[11] = 63
let m = 0
while const.m < 12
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
let lsb = (iout[0] - iout[63]) / 63
if lsb = 0
  echo "Error: dac_mm measurement: no current step from code 0 to 63"
  quit 1
end
let dnlw = 0
let mono = 1
foreach w 1 2 4 8 16 32
  let st = iout[$w - 1] - iout[$w]
  let d = abs(st / lsb - 1)
  if d > dnlw
    let dnlw = d
  end
  if st <= 0
    let mono = 0
  end
end
let dnl3132 = (iout[31] - iout[32]) / lsb - 1
let superpos = iout[0] - (iout[0] - iout[1]) - (iout[0] - iout[2]) - (iout[0] - iout[4]) - (iout[0] - iout[8]) - (iout[0] - iout[16])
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
let sp = (iout[31] - superpos) / lsb
echo "superpos_lsb = $&sp"
.endc

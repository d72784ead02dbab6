* Model DAC currents
.control
set numdgt = 10
option noopiter
alter vsh dc = 0
alter vhs dc = $vdd
alter rhold = 1
alter vhold dc = $vmid
* code 0
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 0
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 0"
  quit 1
end
echo "icode_0_na = $&x"
* code 1
alter vk0 dc = 1
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 0
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 1"
  quit 1
end
echo "icode_1_na = $&x"
* code 2
alter vk0 dc = 0
alter vk1 dc = 1
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 0
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 2"
  quit 1
end
echo "icode_2_na = $&x"
* code 4
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 1
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 0
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 4"
  quit 1
end
echo "icode_4_na = $&x"
* code 8
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 1
alter vk4 dc = 0
alter vk5 dc = 0
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 8"
  quit 1
end
echo "icode_8_na = $&x"
* code 16
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 1
alter vk5 dc = 0
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 16"
  quit 1
end
echo "icode_16_na = $&x"
* code 63
alter vk0 dc = 1
alter vk1 dc = 1
alter vk2 dc = 1
alter vk3 dc = 1
alter vk4 dc = 1
alter vk5 dc = 1
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 63"
  quit 1
end
echo "icode_63_na = $&x"
* code 32
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 1
op
let x = 1e30
let x = i(vsn)*1e9
if x > 1e29
  echo "Error: model dac: no current at code 32"
  quit 1
end
echo "icode_32_na = $&x"
ac lin 1 1k 1k
let x = abs(imag(i(vsn)))/(2*pi*1e3)*1e12
echo "ccore_pf = $&x"
let x = real(i(vsn))*1e9
echo "gac_ns = $&x"
.endc

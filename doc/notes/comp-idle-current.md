# tomeli_comp: two-stage cut drew 0.6 uA and kicked VREF by 9 mV

Seen: the first two-stage version (VIN on the diode side of the mirror-loaded pair, its mirrored
current as the second stage's pull-down) averaged 0.61 uA at 1 mA load (budget 0.45 uA) and moved
VREF by 9 mV behind 1 Mohm at each reset.

Cause: while VIN is low the mirror output sits at the tail, the VREF device drops into triode and
the mirror forces equal currents in both halves: the VIN side kept half the tail, so the mirrored
second-stage branch stayed on at all times. The tail node followed VIN (0.3 V swing at each reset)
and coupled into VREF through the VREF device's channel.

Fix: VREF on the diode side, VIN on the mirror-output side. While VIN is low the VREF device carries
the tail at a fixed VGS (no tail swing), and the output stage (PMOS common source on the mirror
output, 50 nA sink) conducts only while fired. With a 216 fF cap on VREF the kick is 0.45 mV and
the average current 0.356 uA including ICMP.

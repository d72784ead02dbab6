# Supply stretch: 2.34 uA against 2.0 uA, one recorded attempt

Row isupply_stretch (stretch: 2.0 uA at tt, 1 mA, with the bias input's current). The binding
isupply row (3.5 uA) is met with 2.34 uA (`signoff sim signoff/tomeli.toml conv --corner tt --at
iload=1e-3`, schematic).

Where it goes at tt, 1 mA (schematic; the blocks' own benches): bias input 0.10 uA and the mirror
tree's inner branch 0.05 uA; Gm 1.46 uA (tail 225 nA, followers 2 x 25 nA, output copies
2 x 5 x 111 nA, cascode bias 50 nA) with its 50 nA reference; DAC 0.06 uA; levels 0.31 uA
(static 0.20 uA with the 50 nA ILVL, boost 0.10 uA at a 3 us period); comparator 0.36 uA with
its 50 nA ICMP.

What was tried and kept out:
- Gm with four output copies a side and a wider triode pair (doc/attempts/isupply_stretch-1.md):
  2.15 uA, Gm compression at 50 mV -1.3% / -1.7% / -0.8% at tt / ss, 0 C, 1.08 V / fast against
  -0.3 / -1.1 / +1.4% now; stretch still missed, most of the 2% compression budget spent.
- Comparator tail 150 nA and 100 nA (comp bench and the comparator's block bench): 0.30 and
  0.25 uA average, but the dead time at tt grows to 123.5 and 135 ns against the 120 ns target,
  and at 100 nA the delay at tt reaches 63 ns against 60 ns (doc/design.md, tomeli_comp).

Both together would give about 2.05 uA, still over, with two targets of the plan broken. The
row stays printed as missed (it gates nothing); the plan did not expect it with a
strong-inversion pair (architecture section 5).

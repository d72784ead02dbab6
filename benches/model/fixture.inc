* Model fixture
vdd   vdd 0 {vdd}
vam   vdd vmac 0
* external shunt and the load (dc value set per analysis)
rsh   vdd inn 50
iload inn 0 dc 0
* bias input: 100 nA behind 1 Gohm
ibias vdd ibias 100n
rbias vdd ibias 1g
* SHORT and HOLD through kit inverters: the source is the inverted level. HOLD is low in dc
* analyses and high for the first 0.1 us of a transient: the comparator's latch and timer have
* a metastable dc solution, so a state that needs them cleared is read in a transient.
vsh   shs 0 dc 0
xis   short shs vmac 0 sg13g2_inv_1
vhs   hls 0 dc {vdd} pwl(0 0 0.1u 0 0.102u {vdd})
xih   hold hls vmac 0 sg13g2_inv_1
* DAC code: each deck drives k0..k5 (0 or 1)
ed0   d0 0 k0 0 {vdd}
ed1   d1 0 k1 0 {vdd}
ed2   d2 0 k2 0 {vdd}
ed3   d3 0 k3 0 {vdd}
ed4   d4 0 k4 0 {vdd}
ed5   d5 0 k5 0 {vdd}
* the front end's blocks less the core, as in spice/tomeli_afe.sp
xb    vmac 0 ibias igm ilvl icmp tomeli_bias
vsn   outc vint 0
xi    vmac 0 vint rst ilvl vref tomeli_integ
xk    vmac 0 vint vref icmp hold rst pulse tomeli_comp
cwv   vint 0 30f
cwr   rst 0 20f
cwf   vref 0 20f
cwp   pulse 0 10f
* the SoC's counter input
xload pl pulse vmac 0 sg13g2_inv_1
cload pulse 0 50f
* holding source on VINT: a resistor that the decks alter (1 ohm or 1e15 ohm), and a bench
* switch closed until 0.3 us of a transient (it starts VINT at the level of vhold)
vhold vh 0 dc 0.5 ac 1 pwl(0 0.5 1 0.5 2 0.5 3 0.5)
rhold vint vh 1
vctl  ctl 0 dc 0 pwl(0 1 0.3u 1 0.302u 0)
shold vint vh ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
* the core (core.inc) or its stand-in (standin.inc) follows: mismatch draws in netlist order

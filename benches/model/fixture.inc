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
* DAC code through kit inverters: each deck drives k0..k5 (0 or 1), the inverter's input is
* its complement
bd0   nd0 0 v = {vdd}*(1 - v(k0))
bd1   nd1 0 v = {vdd}*(1 - v(k1))
bd2   nd2 0 v = {vdd}*(1 - v(k2))
bd3   nd3 0 v = {vdd}*(1 - v(k3))
bd4   nd4 0 v = {vdd}*(1 - v(k4))
bd5   nd5 0 v = {vdd}*(1 - v(k5))
xd0   d0 nd0 vdd 0 sg13g2_inv_1
xd1   d1 nd1 vdd 0 sg13g2_inv_1
xd2   d2 nd2 vdd 0 sg13g2_inv_1
xd3   d3 nd3 vdd 0 sg13g2_inv_1
xd4   d4 nd4 vdd 0 sg13g2_inv_1
xd5   d5 nd5 vdd 0 sg13g2_inv_1
* holding source on VINT: a resistor that the decks alter (1 ohm or 1e15 ohm), and a bench
* switch closed until 0.3 us of a transient (it starts VINT at the level of vhold)
vhold vh 0 dc 0.5 ac 1 pwl(0 0.5 1 0.5 2 0.5 3 0.5)
rhold vint vh 1
vctl  ctl 0 dc 0 pwl(0 1 0.3u 1 0.302u 0)
shold vint vh ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
* the core (core.inc) follows, or nothing (levels): mismatch draws in netlist order

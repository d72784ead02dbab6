tomeli_gm block bench: DC transfer, output resistance and the operating point of the gm/ID table
* The transconductor alone: IGM = 50 nA from a source (the bias tree's copy), INP at VDD, INM
* swept 0 to 55 mV below it, OUT held at 0.5 V; then OUT swept 0.3 to 0.8 V at balance.
* Prints gm0_us (first 1 mV), g50_us, dev_pct, ioff_na (OUT current at balance, into OUT),
* rout_gohm_lo / _hi (OUT 0.4 to 0.5 V and 0.65 to 0.75 V), idd_ua, and gm/ID and current of
* each stack of the table (gmid_NAME, i_NAME_na), from a copy of the stack held at its
* operating point.
.param vdd=1.2
vdd  vdd 0 {vdd}
vinp inp 0 {vdd}
vinn inn 0 {vdd}
vo   out 0 0.5
ib   vdd igm 50n
x1   vdd 0 inp inn out igm tomeli_gm
* ---- the table's stacks alone, set to the block's operating point ----
vd_xmr d_xmr 0 0
vg_xmr g_xmr 0 0
vs_xmr s_xmr 0 0
xxmr0 d_xmr g_xmr s_xmr 0 sg13_lv_nmos w=1u l=8u
vd_tail d_tail 0 0
vg_tail g_tail 0 0
vs_tail s_tail 0 0
xtail0 d_tail g_tail s_tail 0 sg13_lv_nmos w=1u l=8u
vd_fol d_fol 0 0
vg_fol g_fol 0 0
vs_fol s_fol 0 0
xfol0 d_fol g_fol fol_1 0 sg13_lv_nmos w=4u l=10u
xfol1 fol_1 g_fol fol_2 0 sg13_lv_nmos w=4u l=10u
xfol2 fol_2 g_fol fol_3 0 sg13_lv_nmos w=4u l=10u
xfol3 fol_3 g_fol s_fol 0 sg13_lv_nmos w=4u l=10u
vd_sink d_sink 0 0
vg_sink g_sink 0 0
vs_sink s_sink 0 0
xsink0 d_sink g_sink sink_1 0 sg13_lv_nmos w=2u l=8u
xsink1 sink_1 g_sink sink_2 0 sg13_lv_nmos w=2u l=8u
xsink2 sink_2 g_sink sink_3 0 sg13_lv_nmos w=2u l=8u
xsink3 sink_3 g_sink s_sink 0 sg13_lv_nmos w=2u l=8u
vd_pair d_pair 0 0
vg_pair g_pair 0 0
vs_pair s_pair 0 0
xpair0 d_pair g_pair pair_1 0 sg13_lv_nmos w=1u l=10u
xpair1 pair_1 g_pair pair_2 0 sg13_lv_nmos w=1u l=10u
xpair2 pair_2 g_pair pair_3 0 sg13_lv_nmos w=1u l=10u
xpair3 pair_3 g_pair s_pair 0 sg13_lv_nmos w=1u l=10u
vd_tri d_tri 0 0
vg_tri g_tri 0 0
vs_tri s_tri 0 0
xtri0 d_tri g_tri tri_1 0 sg13_lv_nmos w=0.85u l=10u
xtri1 tri_1 g_tri tri_2 0 sg13_lv_nmos w=0.85u l=10u
xtri2 tri_2 g_tri tri_3 0 sg13_lv_nmos w=0.85u l=10u
xtri3 tri_3 g_tri s_tri 0 sg13_lv_nmos w=0.85u l=10u
vd_load d_load 0 {vdd}
vg_load g_load 0 {vdd}
vs_load s_load 0 {vdd}
xload0 d_load g_load load_1 vdd sg13_lv_pmos w=3u l=7.5u m=2
xload1 load_1 g_load load_2 vdd sg13_lv_pmos w=3u l=7.5u m=2
xload2 load_2 g_load load_3 vdd sg13_lv_pmos w=3u l=7.5u m=2
xload3 load_3 g_load s_load vdd sg13_lv_pmos w=3u l=7.5u m=2
vd_kcopy d_kcopy 0 {vdd}
vg_kcopy g_kcopy 0 {vdd}
vs_kcopy s_kcopy 0 {vdd}
xkcopy0 d_kcopy g_kcopy kcopy_1 vdd sg13_lv_pmos w=3u l=7.5u
xkcopy1 kcopy_1 g_kcopy s_kcopy vdd sg13_lv_pmos w=3u l=7.5u
vd_pcas d_pcas 0 {vdd}
vg_pcas g_pcas 0 {vdd}
vs_pcas s_pcas 0 {vdd}
xpcas0 d_pcas g_pcas s_pcas vdd sg13_lv_pmos w=4u l=1u
vd_nmir d_nmir 0 0
vg_nmir g_nmir 0 0
vs_nmir s_nmir 0 0
xnmir0 d_nmir g_nmir nmir_1 0 sg13_lv_nmos w=8u l=10u
xnmir1 nmir_1 g_nmir nmir_2 0 sg13_lv_nmos w=8u l=10u
xnmir2 nmir_2 g_nmir nmir_3 0 sg13_lv_nmos w=8u l=10u
xnmir3 nmir_3 g_nmir s_nmir 0 sg13_lv_nmos w=8u l=10u
vd_ncas d_ncas 0 0
vg_ncas g_ncas 0 0
vs_ncas s_ncas 0 0
xncas0 d_ncas g_ncas s_ncas 0 sg13_lv_nmos w=12u l=4u
.control
op
let idd_ua = -i(vdd)*1e6 - 0.05
echo "idd_ua = $&idd_ua"
* composite gm/ID of each stack: 1 mV gate step, terminals held
let q = v(igm)
alter vd_xmr dc = $&q
let q = v(igm)
alter vg_xmr dc = $&q
let q = v(x1.tail)
alter vd_tail dc = $&q
let q = v(igm)
alter vg_tail dc = $&q
let q = v(vdd)
alter vd_fol dc = $&q
let q = v(inp)
alter vg_fol dc = $&q
let q = v(x1.gp)
alter vs_fol dc = $&q
let q = v(x1.gp)
alter vd_sink dc = $&q
let q = v(igm)
alter vg_sink dc = $&q
let q = v(x1.d1)
alter vd_pair dc = $&q
let q = v(x1.gp)
alter vg_pair dc = $&q
let q = v(x1.s1)
alter vs_pair dc = $&q
let q = v(x1.s1)
alter vd_tri dc = $&q
let q = v(x1.gp)
alter vg_tri dc = $&q
let q = v(x1.tail)
alter vs_tri dc = $&q
let q = v(x1.d1)
alter vd_load dc = $&q
let q = v(x1.d1)
alter vg_load dc = $&q
let q = v(vdd)
alter vs_load dc = $&q
let q = v(x1.q1)
alter vd_kcopy dc = $&q
let q = v(x1.d1)
alter vg_kcopy dc = $&q
let q = v(vdd)
alter vs_kcopy dc = $&q
let q = v(out)
alter vd_pcas dc = $&q
let q = v(x1.vcp)
alter vg_pcas dc = $&q
let q = v(x1.q1)
alter vs_pcas dc = $&q
let q = v(x1.q5)
alter vd_nmir dc = $&q
let q = v(x1.q3)
alter vg_nmir dc = $&q
let q = v(out)
alter vd_ncas dc = $&q
let q = v(x1.vcn)
alter vg_ncas dc = $&q
let q = v(x1.q5)
alter vs_ncas dc = $&q
op
let i0_xmr = abs(i(vs_xmr))
let i0_tail = abs(i(vs_tail))
let i0_fol = abs(i(vs_fol))
let i0_sink = abs(i(vs_sink))
let i0_pair = abs(i(vs_pair))
let i0_tri = abs(i(vs_tri))
let i0_load = abs(i(vs_load))
let i0_kcopy = abs(i(vs_kcopy))
let i0_pcas = abs(i(vs_pcas))
let i0_nmir = abs(i(vs_nmir))
let i0_ncas = abs(i(vs_ncas))
let q = v(igm) + 1m
alter vg_xmr dc = $&q
let q = v(igm) + 1m
alter vg_tail dc = $&q
let q = v(inp) + 1m
alter vg_fol dc = $&q
let q = v(igm) + 1m
alter vg_sink dc = $&q
let q = v(x1.gp) + 1m
alter vg_pair dc = $&q
let q = v(x1.gp) + 1m
alter vg_tri dc = $&q
let q = v(x1.d1) - 1m
alter vg_load dc = $&q
let q = v(x1.d1) - 1m
alter vg_kcopy dc = $&q
let q = v(x1.vcp) - 1m
alter vg_pcas dc = $&q
let q = v(x1.q3) + 1m
alter vg_nmir dc = $&q
let q = v(x1.vcn) + 1m
alter vg_ncas dc = $&q
op
let gmid_xmr = abs(abs(i(vs_xmr)) - op2.i0_xmr)/1m/op2.i0_xmr
echo "gmid_xmr = $&gmid_xmr"
let i_xmr_na = op2.i0_xmr*1e9
echo "i_xmr_na = $&i_xmr_na"
let gmid_tail = abs(abs(i(vs_tail)) - op2.i0_tail)/1m/op2.i0_tail
echo "gmid_tail = $&gmid_tail"
let i_tail_na = op2.i0_tail*1e9
echo "i_tail_na = $&i_tail_na"
let gmid_fol = abs(abs(i(vs_fol)) - op2.i0_fol)/1m/op2.i0_fol
echo "gmid_fol = $&gmid_fol"
let i_fol_na = op2.i0_fol*1e9
echo "i_fol_na = $&i_fol_na"
let gmid_sink = abs(abs(i(vs_sink)) - op2.i0_sink)/1m/op2.i0_sink
echo "gmid_sink = $&gmid_sink"
let i_sink_na = op2.i0_sink*1e9
echo "i_sink_na = $&i_sink_na"
let gmid_pair = abs(abs(i(vs_pair)) - op2.i0_pair)/1m/op2.i0_pair
echo "gmid_pair = $&gmid_pair"
let i_pair_na = op2.i0_pair*1e9
echo "i_pair_na = $&i_pair_na"
let gmid_tri = abs(abs(i(vs_tri)) - op2.i0_tri)/1m/op2.i0_tri
echo "gmid_tri = $&gmid_tri"
let i_tri_na = op2.i0_tri*1e9
echo "i_tri_na = $&i_tri_na"
let gmid_load = abs(abs(i(vs_load)) - op2.i0_load)/1m/op2.i0_load
echo "gmid_load = $&gmid_load"
let i_load_na = op2.i0_load*1e9
echo "i_load_na = $&i_load_na"
let gmid_kcopy = abs(abs(i(vs_kcopy)) - op2.i0_kcopy)/1m/op2.i0_kcopy
echo "gmid_kcopy = $&gmid_kcopy"
let i_kcopy_na = op2.i0_kcopy*1e9
echo "i_kcopy_na = $&i_kcopy_na"
let gmid_pcas = abs(abs(i(vs_pcas)) - op2.i0_pcas)/1m/op2.i0_pcas
echo "gmid_pcas = $&gmid_pcas"
let i_pcas_na = op2.i0_pcas*1e9
echo "i_pcas_na = $&i_pcas_na"
let gmid_nmir = abs(abs(i(vs_nmir)) - op2.i0_nmir)/1m/op2.i0_nmir
echo "gmid_nmir = $&gmid_nmir"
let i_nmir_na = op2.i0_nmir*1e9
echo "i_nmir_na = $&i_nmir_na"
let gmid_ncas = abs(abs(i(vs_ncas)) - op2.i0_ncas)/1m/op2.i0_ncas
echo "gmid_ncas = $&gmid_ncas"
let i_ncas_na = op2.i0_ncas*1e9
echo "i_ncas_na = $&i_ncas_na"
dc vinn 1.2 1.145 -0.001
let io = i(vo)
let gm0_us = (io[1]-io[0])/0.001*1e6
let g50_us = (io[50]-io[0])/0.05*1e6
let dev_pct = (g50_us/gm0_us-1)*100
let ioff_na = io[0]*1e9
echo "gm0_us = $&gm0_us"
echo "g50_us = $&g50_us"
echo "dev_pct = $&dev_pct"
echo "ioff_na = $&ioff_na"
dc vo 0.3 0.8 0.05
let iv = i(vo)
let rout_gohm_lo = 0.1/(iv[2]-iv[4])/1e9
let rout_gohm_hi = 0.1/(iv[7]-iv[9])/1e9
echo "rout_gohm_lo = $&rout_gohm_lo"
echo "rout_gohm_hi = $&rout_gohm_hi"
.endc
.end

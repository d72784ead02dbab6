* tomeli_inswitch: input-shorting switches of the transconductor, with the INP dummy
*
* Ports: VDD VSS INP INN SHORT GP GN
*   INP, INN  the shunt's two ends (within 50 mV of VDD); they drive only MOS gates behind
*             the switches (tomeli_gm's input followers), so no DC flows through a switch
*   SHORT     logic input: 0 = metering (GN <- INN), 1 = calibration (GN <- INP, inputs shorted)
*   GP, GN    to tomeli_gm INP, INM
* PMOS switches, since the inputs sit at VDD: with the gate at 0 V, VSG is the full supply less
* the 0..50 mV input drop. An always-on dummy from INP to GP, and an always-off dummy on GP,
* give GP and GN the same switch resistance, junctions and gate coupling, so the two inputs see
* alike errors in both modes.
* Sizes: W=1u L=0.5u: Ron 7 kohm at tt, about 12 kohm expected at ss, 1.08 V, 0 C (target
* 50 kohm); L=0.5u keeps the off switch's subthreshold current small (target 10 pA at 70 C).
* The node is a follower's gate (about 40 fF), so Ron*C is under 1 ns.
* Local inverter for SHORT (minimum size: it switches once per calibration).
* No static current (leakage only).
* Results (schematic, block bench benches/block/inswitch.sp by benches/block/run.sh inswitch, tt):
*   Ron 7.2 kohm at 27 C (7.8 kohm at 70 C); current into GN at INN = GN, 50 mV across the off
*   switch: 14.8 pA at 27 C, 8.9 pA at 70 C (mostly gate tunnelling of the on switch, with
*   7 kohm it moves GN by 0.1 uV); with SHORT = 1, GN equals INP. Ron at ss is not run yet.
* Estimated wire loads: 3 fF on GP and GN (15 um at 0.2 fF/um, inside the core).
.subckt tomeli_inswitch VDD VSS INP INN SHORT GP GN
XS1   GN SHORT INN VDD sg13_lv_pmos w=1u l=0.5u    $ metering switch INN -> GN, on while SHORT = 0
XS2   GN SHB INP VDD sg13_lv_pmos w=1u l=0.5u      $ shorting switch INP -> GN, on while SHORT = 1
XSD1  GP VSS INP VDD sg13_lv_pmos w=1u l=0.5u      $ always-on dummy INP -> GP (matches XS1/XS2 on)
XSD2  GP VDD INP VDD sg13_lv_pmos w=1u l=0.5u      $ always-off dummy on GP (matches the off switch on GN)
XIP   SHB SHORT VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ SHORT inverter, minimum size
XIN   SHB SHORT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
CWGP  GP VSS 3f
CWGN  GN VSS 3f
.ends tomeli_inswitch

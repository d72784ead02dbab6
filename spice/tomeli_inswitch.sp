* tomeli_inswitch: input-shorting switches
.subckt tomeli_inswitch VDD VSS INP INN SHORT GP GN
XS1   GN SHORT INN VDD sg13_lv_pmos w=1u l=0.5u    $ metering INN -> GN, on at SHORT = 0
XS2   GN SHB INP VDD sg13_lv_pmos w=1u l=0.5u      $ shorting INP -> GN, on at SHORT = 1
XSD1  GP VSS INP VDD sg13_lv_pmos w=1u l=0.5u      $ always-on dummy, matches the on switch
XSD2  GP VDD INP VDD sg13_lv_pmos w=1u l=0.5u      $ always-off dummy, matches the off switch
XIP   SHB SHORT VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ SHORT inverter, minimum size
XIN   SHB SHORT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends tomeli_inswitch

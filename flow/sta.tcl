# Routed timing at one corner

# from run.sh: TIMING_CORNER _LIB _RC _ODB _SDC _RULES _OUT
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# extraction of the routed design, scaled to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
set k $::env(TIMING_RC)
adjust_rc -res_factor $k -cc_factor $k -gndc_factor $k
set spef $::env(TIMING_OUT)/$::env(TIMING_CORNER).spef
write_spef $spef
read_spef $spef

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== corner $::env(TIMING_CORNER)"
puts "== check_setup"
check_setup -verbose
puts "== paths"
report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 1 -digits 4 -fields {slew cap}
report_check_types -min_pulse_width -max_slew -max_capacitance -max_fanout -digits 4

# tomeli_cal constraints

# ns and pF, as the kit's Liberty
set clk_period 30518.0
set pulse_period 9090.0
set pulse_high 40.0
set io_pct 0.2

# 32.768 kHz system clock
create_clock -name CLK -period $clk_period [get_ports CLK]
# comparator pulses clock the pulse counter: 110 kHz at most, 40 ns high at least
create_clock -name PULSE -period $pulse_period -waveform [list 0 $pulse_high] [get_ports PULSE]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PULSE is unrelated to CLK. The pulse flag's clear is released, and the flag is
# read through a two-flop synchroniser, only while HOLD is high and PULSE is quiet
set_clock_groups -asynchronous -group [get_clocks CLK] -group [get_clocks PULSE]

# 5% on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: a kit buffer on every input
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# RST_N is asynchronous and synchronised inside: a bound on its delay, no hold
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_max_delay [expr {$clk_period * $io_pct}] -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# outputs to the analog blocks and the SoC, each into one kit inverter (sg13g2_inv_1 A)
# PULSE_OUT (the macro's PULSE pin) is PULSE through one gate opened by DONE: its DONE path is
# timed here, its PULSE path is one cell against a 40 ns pulse, in the other clock group
set outs [get_ports {SHORT HOLD D[*] DONE ERR PULSE_OUT}]
set_output_delay -clock CLK -max [expr {$clk_period * $io_pct}] $outs
set_output_delay -clock CLK -min 0.0 $outs
set_load 0.0031 $outs

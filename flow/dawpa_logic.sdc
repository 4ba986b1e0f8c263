current_design dawpa_logic

# busy rises at an accepted soc edge and eoc at least 150 ns later, and busy falls once eoc is low again.
# the next busy edge follows eoc by more than eoc's width (18 ns at ff_cold), and 10 ns is taken here,
# so both clocks share a 160 ns cycle.
create_clock -name busy -period 160 -waveform {0 156} [get_ports busy]
create_clock -name eoc -period 160 -waveform {150 153} [get_ports eoc]

# raw bits hold from fzq, 19.2 ns before eoc at ff_cold, and may change from the eoc edge on as the ramp
# resets. 18 ns leaves the flash latch 1.2 ns.
set raw_bits [get_ports {h[*] l[*] q[*]}]
set_input_delay -clock eoc -max [expr {160 - 18}] $raw_bits
set_input_delay -clock eoc -min 0 $raw_bits

# rst_n is released only while busy and eoc are idle low, because it holds the run flop clear
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# derate of the slow and fast corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

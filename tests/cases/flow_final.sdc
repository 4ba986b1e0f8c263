create_clock -name eoc -period 160.0000 -waveform {150.0000 155.0000} [get_ports {eoc}]
set_propagated_clock [get_clocks {eoc}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

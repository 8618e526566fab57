read_liberty $::env(LIBERTY)
read_verilog [file join [file dirname [info script]] latch.v]
link_design latch_only
create_clock -name enable -period 10 [get_ports enable]
set_input_delay 1 -clock enable [get_ports d]
set_input_transition 0.5 [all_inputs]
set cell [get_lib_cells */sky130_fd_sc_hd__lpflow_inputisolatch_1]

# MARGINS OF THE LATCH'S SETUP AND HOLD CHECKS
proc margins {label} {
    foreach end [find_timing_paths -path_delay min_max -endpoint_path_count 1] {
        puts "$label [$end min_max] [sta::format_time [$end margin] 5]"
    }
}

margins plain
set_timing_derate -cell_check -early 2.0 $cell
margins early
set_timing_derate -cell_check -early 1.0 $cell
set_timing_derate -cell_check -late 2.0 $cell
margins late

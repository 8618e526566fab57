read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design -no_black_boxes $::env(MODULE)

# BOUNDARY
# With zero input and output delays on a virtual clock, the arrival time at out is the path delay.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition $::env(TRANSITION) [get_ports in]

# Every net's wire capacitance is held at 0, so that no wire load model adds to the pins on a net, as in the ngspice deck.
set_load 0 [get_nets *]
set_load $::env(LOAD) [get_ports out]

# ENABLES
foreach enable $::env(ENABLES) {
    set_case_analysis 0 [get_ports $enable]
}

# Prints nothing on a clean design, so the runner fails on any output.
check_setup -verbose

# PATH DELAY OF EACH INPUT EDGE
close [open $::env(REPORT) w]
foreach edge {rise fall} {
    set report [open $::env(REPORT) a]
    puts $report "Input edge: $edge"
    close $report
    report_checks -path_delay max -${edge}_from [get_ports in] -to [get_ports out] \
        -format full -fields {slew cap input_pin} -digits $::env(DIGITS) >> $::env(REPORT)
}

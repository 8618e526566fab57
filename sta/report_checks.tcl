read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design -no_black_boxes small
read_sdc $::env(SDC)

# Prints nothing on a clean design, so the runner fails on any output.
check_setup -verbose

# every endpoint once, max and min
report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 \
    -fields {slew cap input_pin} -digits 4 > $::env(REPORT)

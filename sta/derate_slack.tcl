foreach liberty $::env(LIBERTIES) {
    read_liberty $liberty
}
read_verilog $::env(NETLIST)
link_design -no_black_boxes $::env(MODULE)
read_sdc $::env(SDC)
if {$::env(DERATES) ne ""} {
    source $::env(DERATES)
}

# Prints nothing on a clean design, so the runner fails on any output.
check_setup -verbose

# WORST PATH OF EVERY ENDPOINT
# Both clock paths are expanded and each stage shows its input pin, so that every arc on the path can be named.
report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 \
    -format full_clock_expanded -fields {input_pin} -digits $::env(DIGITS) > $::env(REPORT)

* level shifter output levels at tt, 25 C, both supplies 1.8 V
.include "${models}"
.include "${netlist}"
.temp 25

vlow lowlvpwr 0 1.8
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 0

xdut a lowlvpwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

.control
set num_threads=1
dc va 0 1.8 1.8
let level_low = v(x)[0]
let level_high = v(x)[1]
echo LEVEL low $&level_low
echo LEVEL high $&level_high
.endc
.end

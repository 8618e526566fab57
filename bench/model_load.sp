* hidrift bench: the model load of section ${section}, ${way}
${models}
.temp 25

* One device of the kit, so that its model is taken from the loaded section
vdd d 0 1.8
vg g 0 1.8
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
set num_threads=1
op
echo LOADED ${section} ${way}
.endc
.end

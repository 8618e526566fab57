* hidrift Id-Vg check of the aged netlists, ${corner}
.include "${models}"
.temp ${temp}

* DEVICES
* Each PMOS twice, as the fresh netlist holds it and with its shift, on ports d g s b.
${subcircuits}

* SUPPLIES
vsource source 0 ${vdd}
vdrain drain 0 ${drain}
vgate gate 0 ${vdd}

* INSTANCES
* Source and bulk at vdd, the drain below it through a 0 V meter of its own.
${instances}

.dc vgate ${vdd} 0 -1m

.control
set num_threads=1
set noaskquit
run

* GATE VOLTAGE AT THE CONSTANT CURRENT
${measures}
.endc
.end

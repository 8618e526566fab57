* hidrift saturation sweep of ${cell} ${device} (${model}), |Vds| = ${vdd} V, ${corner}
.include "${models}"
.temp ${temp}
.option reltol=1e-4

* DEVICE
* The fresh PMOS as the cell's netlist holds it, on nets d g s b: source and bulk at vdd, the drain at 0 V
* through a meter of its own, so that |Vds| = vdd throughout.
${device_line}
vsource s 0 ${vdd}
vbulk b 0 ${vdd}
vmeter d 0 0
vgate g 0 ${vdd}

* The sweep runs a step past each rail, so that a find at either rail lies inside it.
.dc vgate ${high} ${low} -${step}

.control
set num_threads=1
set noaskquit
run

* DRAIN CURRENT AT EACH |Vgs|
${measures}
.endc
.end

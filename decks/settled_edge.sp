* hidrift settled edge: ${cell} ${arc} ${kind}, slew ${slew} ns, load ${load} pF, ${corner}
.include "${models}"
.include "${netlist}"
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
${supplies}

* INPUTS
* The measured input holds its start level until ${t0}n and then ramps rail to rail in ${ramp}n.
* Side inputs hold their when levels throughout.
${inputs}

* LOAD
cload ${output} 0 ${load}p

xdut ${ports} ${cell}

.control
set num_threads=1
set noaskquit

* The transient starts from the DC operating point at the inputs' levels at time 0, so a stacked node
* that only leakage charges starts where a long hold of those levels leaves it.
* It runs one step past tstop, because a find at its last time point can fall outside it.
tran ${step}n ${tend}n 0 ${step}n

* EDGE
meas tran t_input when v(${input})=${input_threshold} ${input_edge}=1
meas tran t_output when v(${output})=${output_threshold} ${output_edge}=1

* OUTPUT SLEW
meas tran t_slew_lower when v(${output})=${slew_lower} ${output_edge}=1
meas tran t_slew_upper when v(${output})=${slew_upper} ${output_edge}=1

* OUTPUT LEVELS
meas tran v_start find v(${output}) at=${t0}n
meas tran v_end find v(${output}) at=${tstop}n

echo SETTLED t_input $&t_input
echo SETTLED t_output $&t_output
echo SETTLED t_slew_lower $&t_slew_lower
echo SETTLED t_slew_upper $&t_slew_upper
echo SETTLED v_start $&v_start
echo SETTLED v_end $&v_end
.endc
.end

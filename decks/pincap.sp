* hidrift pin capacitance bench: ${cell} pin ${pin}, side inputs ${state}, ${corner}
.include "${models}"
.include "${netlist}"
.temp ${temp}

* TIMES
* One library slew spans ramp_share of the swing, so the full ramp lasts slew / ramp_share.
* The prelude stores a latch's value: the pin closes the latch over the first ramp (p1 to p2) and the
* data input moves to its measured level over the second (p3 to p4). A bench without a stored value
* holds every level through the prelude.
* Each measured edge is followed by a wait long enough for the output and every internal node to settle.
.param slew=${slew}n ramp_share=${ramp_share}
.param tfull={slew / ramp_share}
.param hold=2n settle=0.5n
.param p1=0.1n p2={p1 + tfull} p3={p2 + hold} p4={p3 + tfull}
.param t1={p4 + settle} t2={t1 + tfull} t3={t2 + hold} t4={t3 + tfull} tstop={t4 + hold}

* SUPPLIES
${supplies}

* SIDE INPUTS
${sides}

* DRIVE AND AMMETER
vdrive drive 0 pwl(0 ${start} {p1} ${start} {p2} ${low} {t1} ${low} {t2} ${high} {t3} ${high} {t4} ${low})
vmeter drive ${pin_node} 0

* LOAD
cload ${output} 0 ${load}p

xdut ${ports} ${cell}

* The transient runs one step past tstop, because a find at its last time point can fall outside it.
.tran {tfull / 100} {tstop + tfull / 100} 0 {tfull / 100}

* CHARGE OVER THE RAMP
.meas tran q_ramp_rise integ i(vmeter) from={t1} to={t2}
.meas tran q_ramp_fall integ i(vmeter) from={t3} to={t4}

* CHARGE UNTIL THE END OF THE WAIT
.meas tran q_settled_rise integ i(vmeter) from={t1} to={t3}
.meas tran q_settled_fall integ i(vmeter) from={t3} to={tstop}

* OUTPUT BEFORE THE RISE AND AT THE END OF EACH WAIT
.meas tran v_out_start find v(${output}) at={t1}
.meas tran v_out_rise find v(${output}) at={t3}
.meas tran v_out_fall find v(${output}) at={tstop}

.control
set num_threads=1
.endc
.end

* hidrift timed path ${path} at ${corner}: ${cells}
.include "${models}"
${includes}
.temp ${temp}
.option ${options}

* TIMES
* One library slew spans ramp_share of the swing, so the full ramp lasts slew / ramp_share.
* The input rises at t1 and falls at t3, and each edge is followed by a wait long enough for every net to settle.
.param slew=${slew}n ramp_share=${ramp_share}
.param tfull={slew / ramp_share}
.param hold=${hold}n
.param t1=0.1n t2={t1 + tfull} t3={t2 + hold} t4={t3 + tfull} tstop={t4 + hold}
.param tmax={min(tfull / 40, 4p)}

* SUPPLIES
${supplies}

* ENABLES
${enables}

* INPUT RAMP
vin in 0 pwl(0 ${low} {t1} ${low} {t2} ${high} {t3} ${high} {t4} ${low})

* LOAD
cload out 0 ${load}p

* PATH
${instances}

.tran {tmax} {tstop} 0 {tmax}

* INPUT SLEW
* Measured between the slew thresholds, as the library measures a transition, and held to the slew given to OpenSTA.
.meas tran slew_in_rise trig v(in) val=${in_rise_lower} rise=1 targ v(in) val=${in_rise_upper} rise=1
.meas tran slew_in_fall trig v(in) val=${in_fall_upper} fall=1 targ v(in) val=${in_fall_lower} fall=1

* CROSSINGS
* The rise window opens at t1 and the fall window at t3, with one crossing of every net in each.
* Nets other than in cross at the output threshold of their driver.
${crossings}

* LEVELS AT THE END OF EACH WAIT
${levels}

.control
set num_threads=1
.endc
.end

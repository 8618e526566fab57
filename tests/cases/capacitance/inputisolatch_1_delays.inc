* DELAYS AND TRANSITIONS AFTER EACH MEASURED EDGE
* Included in a rendered pincap bench of sky130_fd_sc_hd__lpflow_inputisolatch_1 ahead of its control
* block. Delays run from the input's 50% crossing to Q's, transitions from Q's 20% to its 80% crossing,
* so a falling Q gives a negative transition.
.meas tran delay_rise trig at={t1 + tfull / 2} targ v(q) val=0.9 td={t1} cross=1
.meas tran transition_rise trig v(q) val=0.36 td={t1} cross=1 targ v(q) val=1.44 td={t1} cross=1
.meas tran delay_fall trig at={t3 + tfull / 2} targ v(q) val=0.9 td={t3} cross=1
.meas tran transition_fall trig v(q) val=0.36 td={t3} cross=1 targ v(q) val=1.44 td={t3} cross=1

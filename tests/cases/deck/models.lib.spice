* Level 1 models of the devices of inverter.sp, one section for each corner that the deck tests render

.lib tt
.model case_nmos nmos level=1 vto=0.45 kp=250u lambda=0.05
.model case_pmos pmos level=1 vto=-0.45 kp=80u lambda=0.05
.endl tt

.lib ss
.model case_nmos nmos level=1 vto=0.5 kp=220u lambda=0.05
.model case_pmos pmos level=1 vto=-0.5 kp=70u lambda=0.05
.endl ss

* bins of the oxide tests
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
Msky130_fd_pr__pfet_01v8_hvt d g s b phighvt_model l = {l} w = {w}
* + toxe = 9E-9 epsrox = 7.5
.model phighvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6
+ rgatemod = 0 epsrox = 3.9 toxe = 4.23E-9
+ toxm = 4.23E-9 dtox = 0
.model phighvt_model.2 pmos
+ level = 54 lmin = 1E-6 lmax = 2E-6
+ rgatemod = 0 epsrox=3.9 toxe=4.23n
.ends sky130_fd_pr__pfet_01v8_hvt

.subckt pfet_thinner_second d g s b
.model pthin_model.1 pmos
+ epsrox = 3.9 toxe = 4.23E-9
.model pthin_model.2 pmos
+ epsrox = 3.9 toxe = 4.1E-9
.ends pfet_thinner_second

.subckt pfet_thinner_first d g s b
.model pthin_model.1 pmos
+ epsrox = 3.9 toxe = 4.1E-9
.model pthin_model.2 pmos
+ epsrox = 3.9 toxe = 4.23E-9
.ends pfet_thinner_first

.subckt pfet_epsrox_apart d g s b
.model papart_model.1 pmos
+ epsrox = 3.9 toxe = 4.23E-9
.model papart_model.2 pmos
+ epsrox = 4.1 toxe = 4.23E-9
.ends pfet_epsrox_apart

.subckt pfet_no_toxe d g s b
.model pnotoxe_model.1 pmos
+ epsrox = 3.9 toxm = 4.23E-9
.ends pfet_no_toxe

.subckt pfet_no_epsrox d g s b
.model pnoepsrox_model.1 pmos
+ toxe = 4.23E-9
.ends pfet_no_epsrox

.subckt pfet_garbled d g s b
.model pgarbled_model.1 pmos
+ epsrox = 3.9 toxe = 4.23E-9x
.ends pfet_garbled

.subckt pfet_expression d g s b
.model pexpression_model.1 pmos
+ epsrox = 3.9 toxe = {tox_nom}
.ends pfet_expression

* toxe outside the subcircuit is not read
.model pstray_model.1 pmos
+ toxe = 9E-9

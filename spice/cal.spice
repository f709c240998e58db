* Powtune calibration core: replica transconductor, integrator and comparator

.subckt cal vcm vrp vrn vthp vthn gop gon sp sn
+ run run_b drive drive_b flip flip_b hold hold_b latch latch_b q
+ vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss

* Replica, loaded by the integrator alone
xreplica ginp ginn gop gon sp sn vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell

xintegrator vcm vrp vrn vthp vthn ginp ginn gop gon cp cn
+ run run_b drive drive_b flip flip_b hold hold_b vdd vss integrator

xcomparator cp cn latch latch_b q vdd vss comparator

* Wire loads, about 100 um a net
cw_ginp ginp vss 10f
cw_ginn ginn vss 10f
cw_cp cp vss 10f
cw_cn cn vss 10f
.ends cal

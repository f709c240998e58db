* Powtune analog IP: filter, calibration core, tune and bias, and the logic boundary

.subckt powtune inp inn outp outn vref ibias vtune
+ code0 code1 code2 code3 code4 code5 run drive flip hold latch park cmp
+ vdd vss

* Bias and references
xbias ibias vcm ibdac vbp vbpt vbpc vbn vbnc vbt vbs cmr vdd vss bias_gen
xladder vref vcm vrp vrn vthp vthn vss cal_ladder

* Tune
xdac ibdac d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b itune vdd vss tune_dac
xtune itune vtn vtp vtune vdd vss tune_gen

* Signal path
xfilter inp inn n1p n1n n2p n2n outp outn n1p n1n n2p n2n outp outn
+ vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss filter

* Calibration. The replica's bias lines come through xpark, all but vbpt and cmr.
xcal vcm vrp vrn vthp vthn gop gon gop gon
+ run_a run_b drive_a drive_b flip_a flip_b hold_a hold_b latch_a latch_b q
+ vbp_replica vbpt vbpc_replica vbn_replica vbnc_replica vbt_replica vbs_replica cmr vtn_replica vtp_replica
+ vdd vss cal

* Logic boundary
xio code0 code1 code2 code3 code4 code5 run drive flip hold latch park cmp
+ d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ run_a run_b drive_a drive_b flip_a flip_b hold_a hold_b latch_a latch_b park_a park_b q
+ vdd vss logic_io

* Replica power-down, last so that every device above keeps its mismatch draw
xpark park_a park_b vbp vbpc vtp vbn vbnc vbt vbs vtn
+ vbp_replica vbpc_replica vtp_replica vbn_replica vbnc_replica vbt_replica vbs_replica vtn_replica
+ gop gon vdd vss replica_park

* Wire loads: the bias and tune lines run past all seven cells
cw_vbp vbp vss 60f
cw_vbpt vbpt vss 60f
cw_vbt vbt vss 60f
cw_vbs vbs vss 60f
cw_cmr cmr vss 60f
cw_vbpc vbpc vss 60f
cw_vbn vbn vss 60f
cw_vbnc vbnc vss 60f
cw_vtn vtn vss 60f
cw_vtp vtp vss 60f
cw_vcm vcm vss 20f
cw_vrp vrp vss 20f
cw_vrn vrn vss 20f
cw_vthp vthp vss 20f
cw_vthn vthn vss 20f
cw_ibdac ibdac vss 10f
cw_itune itune vss 10f
cw_gop gop vss 10f
cw_gon gon vss 10f

* Wire loads of the replica's own bias lines, about 100 um from xpark
cw_vbp_replica vbp_replica vss 10f
cw_vbpc_replica vbpc_replica vss 10f
cw_vtp_replica vtp_replica vss 10f
cw_vbn_replica vbn_replica vss 10f
cw_vbnc_replica vbnc_replica vss 10f
cw_vbt_replica vbt_replica vss 10f
cw_vbs_replica vbs_replica vss 10f
cw_vtn_replica vtn_replica vss 10f
.ends powtune

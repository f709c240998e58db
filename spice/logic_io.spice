* Buffers between the search logic and the analog cells

.subckt logic_io code0 code1 code2 code3 code4 code5 run drive flip hold latch park cmp
+ d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+ run_a run_b drive_a drive_b flip_a flip_b hold_a hold_b latch_a latch_b park_a park_b q
+ vdd vss

* Each line drives its true side through buf_2 and its complement through clkinv_1.
* The single weak stage of clkinv_1 matches the two stages of buf_2 to within about
* 100 ps at the corners with 10 to 60 fF of gate load, where inv_2 leads by up to 230 ps.

* Code into tune_dac
xbuf_code0 code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xinv_code0 code0 vss vss vdd vdd d0_b sky130_fd_sc_hd__clkinv_1
xbuf_code1 code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xinv_code1 code1 vss vss vdd vdd d1_b sky130_fd_sc_hd__clkinv_1
xbuf_code2 code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xinv_code2 code2 vss vss vdd vdd d2_b sky130_fd_sc_hd__clkinv_1
xbuf_code3 code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xinv_code3 code3 vss vss vdd vdd d3_b sky130_fd_sc_hd__clkinv_1
xbuf_code4 code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xinv_code4 code4 vss vss vdd vdd d4_b sky130_fd_sc_hd__clkinv_1
xbuf_code5 code5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xinv_code5 code5 vss vss vdd vdd d5_b sky130_fd_sc_hd__clkinv_1

* Phases into the integrator and comparator
xbuf_run run vss vss vdd vdd run_a sky130_fd_sc_hd__buf_2
xinv_run run vss vss vdd vdd run_b sky130_fd_sc_hd__clkinv_1
xbuf_drive drive vss vss vdd vdd drive_a sky130_fd_sc_hd__buf_2
xinv_drive drive vss vss vdd vdd drive_b sky130_fd_sc_hd__clkinv_1
xbuf_flip flip vss vss vdd vdd flip_a sky130_fd_sc_hd__buf_2
xinv_flip flip vss vss vdd vdd flip_b sky130_fd_sc_hd__clkinv_1
xbuf_hold hold vss vss vdd vdd hold_a sky130_fd_sc_hd__buf_2
xinv_hold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__clkinv_1
xbuf_latch latch vss vss vdd vdd latch_a sky130_fd_sc_hd__buf_2
xinv_latch latch vss vss vdd vdd latch_b sky130_fd_sc_hd__clkinv_1

* Decision back to the logic
xbuf_q q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* Replica power-down. It comes last, so that the cells above keep their mismatch draws.
xbuf_park park vss vss vdd vdd park_a sky130_fd_sc_hd__buf_2
xinv_park park vss vss vdd vdd park_b sky130_fd_sc_hd__clkinv_1

* Wire loads, about 150 um from the placed logic and 100 um on to the cells
cw_code0 code0 vss 15f
cw_code1 code1 vss 15f
cw_code2 code2 vss 15f
cw_code3 code3 vss 15f
cw_code4 code4 vss 15f
cw_code5 code5 vss 15f
cw_run run vss 15f
cw_drive drive vss 15f
cw_flip flip vss 15f
cw_hold hold vss 15f
cw_latch latch vss 15f
cw_park park vss 15f
cw_cmp cmp vss 15f
cw_d0 d0 vss 10f
cw_d0_b d0_b vss 10f
cw_d1 d1 vss 10f
cw_d1_b d1_b vss 10f
cw_d2 d2 vss 10f
cw_d2_b d2_b vss 10f
cw_d3 d3 vss 10f
cw_d3_b d3_b vss 10f
cw_d4 d4 vss 10f
cw_d4_b d4_b vss 10f
cw_d5 d5 vss 10f
cw_d5_b d5_b vss 10f
cw_run_a run_a vss 10f
cw_run_b run_b vss 10f
cw_drive_a drive_a vss 10f
cw_drive_b drive_b vss 10f
cw_flip_a flip_a vss 10f
cw_flip_b flip_b vss 10f
cw_hold_a hold_a vss 10f
cw_hold_b hold_b vss 10f
cw_latch_a latch_a vss 10f
cw_latch_b latch_b vss 10f
cw_park_a park_a vss 10f
cw_park_b park_b vss 10f
cw_q q vss 5f
.ends logic_io

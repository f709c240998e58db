integrator preload residue, effective capacitance and output parasitic
.include build/integrator.spice
.include build/cal_ladder.spice
.include build/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param gm=100u

* supply and ladder
vdd vdd 0 {vdd}
vref vrefs 0 0.9
rref vrefs vref 50
xladder vref vcm vrp vrn vthp vthn 0 cal_ladder
cw_vcm vcm 0 20f
cw_vrp vrp 0 20f
cw_vrn vrn 0 20f
cw_vthp vthp 0 20f
cw_vthn vthn 0 20f

* phases of two search steps: preload two periods, integrate one, hold one
* The measured window is the second, which starts from the previous hold.
vrun runs 0 pulse(0 {vdd} 520n 1n 1n 499n 1u)
vdrive drives 0 pulse(0 {vdd} 520n 1n 1n 249n 1u)
vflip flips 0 pulse(0 {vdd} 645n 1n 1n 249n 1u)
vhold holds 0 pulse(0 {vdd} 770n 1n 1n 249n 1u)
vlatch latchs 0 pulse(0 {vdd} 895n 1n 1n 249n 1u)

* logic buffers
xbuf_run runs 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xinv_run runs 0 0 vdd vdd run_b sky130_fd_sc_hd__inv_2
xbuf_drive drives 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xinv_drive drives 0 0 vdd vdd drive_b sky130_fd_sc_hd__inv_2
xbuf_flip flips 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2
xinv_flip flips 0 0 vdd vdd flip_b sky130_fd_sc_hd__inv_2
xbuf_hold holds 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xinv_hold holds 0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_2
xbuf_latch latchs 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
xinv_latch latchs 0 0 vdd vdd latch_b sky130_fd_sc_hd__inv_2
cw_run run 0 10f
cw_run_b run_b 0 10f
cw_drive drive 0 10f
cw_drive_b drive_b 0 10f
cw_flip flip 0 10f
cw_flip_b flip_b 0 10f
cw_hold hold 0 10f
cw_hold_b hold_b 0 10f
cw_latch latch 0 10f
cw_latch_b latch_b 0 10f

* cell under test
xdut vcm vrp vrn vthp vthn ginp ginn gop gon cp cn
+ run run_b drive drive_b flip flip_b hold hold_b vdd 0 integrator

* replica stand-in: gm from the driven inputs into gop, output resistance and capacitance a side
gstand gon gop ginp ginn {gm}
rop gop vcm 4meg
ron gon vcm 4meg
cop gop 0 0.2p
con gon 0 0.2p
cgp ginp 0 0.25p
cgn ginn 0 0.25p
cw_ginp ginp 0 10f
cw_ginn ginn 0 10f

* comparator and the buffer it drives
xcmp cp cn latch latch_b q vdd 0 comparator
xbuf_q q 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
cw_cp cp 0 10f
cw_cn cn 0 10f
cw_q q 0 10f

.control
save v(xdut.top) v(xdut.bot) v(vthp) v(vthn) v(vrp) v(vrn) v(run_b) v(hold_b) v(flip)
+ v(ginp) v(ginn) v(cp) v(cn) v(vdd)

* preload alone, no replica current
alterparam gm = 0
reset
tran 0.1n 1800n 0 0.5n
let half = v(vdd)[0]/2
let vc = v(xdut.top) - v(xdut.bot)
let vth = v(vthn) - v(vthp)
meas tran t_open when v(run_b)=$&half fall=2
meas tran t_turn when v(flip)=$&half rise=2
meas tran preload find vc at=1515n
meas tran taps find vth at=1515n
let t_start = t_open + 10n
let t_before = t_turn - 2n
let t_after = t_turn + 10n
meas tran v_start find vc at=$&t_start
meas tran v_before find vc at=$&t_before
meas tran v_after find vc at=$&t_after
let settle_mv = 1000*(preload - taps)
let residue_mv = 1000*(v_start - taps)
let drift_mv = 1000*(v_before - v_start)
echo "settle_mv = $&settle_mv"
echo "residue_mv = $&residue_mv"
echo "drift_mv = $&drift_mv"
let share = 1 - v_after/v_before
set start = "$&v_start"
set sharing = "$&share"

* one window with the replica stand-in
set gm_on = 100u
alterparam gm = $gm_on
reset
tran 0.1n 1950n 0 0.5n
let half = v(vdd)[0]/2
let vc = v(xdut.top) - v(xdut.bot)
let vr = v(vrp) - v(vrn)
meas tran t_run when v(run_b)=$&half fall=2
meas tran t_hold when v(hold_b)=$&half fall=2
meas tran v_ref find vr at=1515n
let plate = 1 - 2*v(flip)/v(vdd)
let current = $gm_on*(v(ginp) - v(ginn))*plate
meas tran charge integ current from=$&t_run to=$&t_hold
meas tran v_end find vc at=$&t_hold
let v_start = $start
let ceff_pf = 1e12*charge/(v_end - v_start)

* The search sees the nominal charge gm V_r T, so the lag of the replica inputs at
* each swap counts in this one.
let ceff_window_pf = 1e12*$gm_on*v_ref*(t_hold - t_run)/(v_end - v_start)
let window_ns = 1e9*(t_hold - t_run)
echo "ceff_pf = $&ceff_pf"

* C_eff above the MIM of C_int alone: switches, the replica's outputs and the comparator
let cmim = @c.xdut.xc1.c1[capacitance] + @c.xdut.xc2.c1[capacitance]
let cmim_pf = 1e12*cmim
let ceff_excess_pct = 100*(ceff_pf/cmim_pf - 1)
echo "cmim_pf = $&cmim_pf"
echo "ceff_excess_pct = $&ceff_excess_pct"
echo "ceff_window_pf = $&ceff_window_pf"
echo "window_ns = $&window_ns"
echo "end_v = $&v_end"

* comparator input just before it latches
let vcmp = v(cp) - v(cn)
let t_look = t_hold + 120n
meas tran v_look find vcmp at=$&t_look
echo "end_cmp_v = $&v_look"

* The flip shares C_int with the parasitic P on each replica output, and the plate
* voltage drops to V (1 - P/C_d), with C_d the differential capacitance before the flip.
let t1 = t_run + 30n
let t2 = t_run + 110n
meas tran v1 find vc at=$&t1
meas tran v2 find vc at=$&t2
let cdiff = $gm_on*v_ref*(t2 - t1)/(v2 - v1)
let p_ff = 1e15*cdiff*$sharing
echo "p_ff = $&p_ff"
.endc
.end

* tune_dac: code sweep, output compliance and settling after a code step
.include build/tune_dac.spice

vsupply vdd 0 {vdd}

* bias_gen's reference output, 10 uA with 20 MOhm of output resistance
iref vdd ibsrc 10u
rref vdd ibsrc 20meg
vmref ibsrc ibref 0

* code held as a voltage, one bit per logic input
vcode code 0 0
bb0 b0x 0 v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bb1 b1 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bb2 b2 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bb3 b3 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bb4 b4 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bb5 b5 0 v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))

* bit 0 steps up in the transient, so the code goes from 0 to 1
vstep b0 b0x dc 0 pwl(0 0 100n 0 100.2n {vdd})

* true and complement lines from the search's output buffers
xbuf0 b0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf1 b1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf2 b2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf3 b3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf4 b4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf5 b5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xinv0 b0 0 0 vdd vdd d0_b sky130_fd_sc_hd__inv_2
xinv1 b1 0 0 vdd vdd d1_b sky130_fd_sc_hd__inv_2
xinv2 b2 0 0 vdd vdd d2_b sky130_fd_sc_hd__inv_2
xinv3 b3 0 0 vdd vdd d3_b sky130_fd_sc_hd__inv_2
xinv4 b4 0 0 vdd vdd d4_b sky130_fd_sc_hd__inv_2
xinv5 b5 0 0 vdd vdd d5_b sky130_fd_sc_hd__inv_2

xdac ibref d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b iout vdd 0 tune_dac

* tune_gen's input diode, with an ammeter in its drain
* A long narrow diode (W=8, L=2) leaves iout at 0.16 to 0.36 V at slow and cold, below
* any cascode's reach, so the load copies the generator's own wide diode instead.
vmeter iout load 0
xloada load load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xloadb load load vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
cwire iout 0 20f

* compliance: a second DAC at code 63 into a forced output
iref2 vdd ibsrc2 10u
rref2 vdd ibsrc2 20meg
vmref2 ibsrc2 ibref2 0
rhigh vdd high 500
rlow low 0 500
xdac2 ibref2 high high high high high high low low low low low low iout2 vdd 0 tune_dac
vforce iout2 0 0.9

* Trapezoidal integration leaves a slow false tail of a few hundred ppm in the
* diode's current after the step, although every node has settled, so we use gear.
.option method=gear

.control
set noaskquit

* code sweep into the diode load
save i(vmeter) i(vmref) v(ibref) v(vdd)
dc vcode 0 63 1
let itune = -i(vmeter)
let unit = i(vmref)/40
let step = (itune[1,63] - itune[0,62])/0.25u
let i_code0_ua = itune[0]*1e6
let i_code1_ua = itune[1]*1e6
let i_code32_ua = itune[32]*1e6
let i_code63_ua = itune[63]*1e6
let dnl_worst_lsb = vecmax(abs(step - 1))
let step_min_lsb = vecmin(step)
let gain_error_pct = 100*((itune[63] - itune[0])/63/unit[0] - 1)
let offset_error_pct = 100*(itune[0]/(16*unit[0]) - 1)
let ibref_v = v(ibref)[0]
let vhigh = v(vdd)[0] - 0.5
let ifinal = itune[1]
let vhalf = v(vdd)[0]/2
set ifinal = "$&ifinal"
set vhalf = "$&vhalf"
set vhigh = "$&vhigh"
echo "i_code0_ua = $&i_code0_ua"
echo "i_code32_ua = $&i_code32_ua"
echo "i_code63_ua = $&i_code63_ua"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_error_pct = $&offset_error_pct"
echo "ibref_v = $&ibref_v"

* output current held from 0.3 V to vdd - 0.5 V at code 63 (tune_gen puts iout at 0.40 V at slow, code 63)
save i(vforce)
dc vforce 0.3 $vhigh 0.01
let icomp = -i(vforce)
let compliance_pct = 100*abs(icomp[length(icomp)-1] - icomp[0])/icomp[0]
echo "compliance_pct = $&compliance_pct"

* code step 0 to 1
save i(vmeter) d0
tran 0.1n 700n
let iload = -i(vmeter)
let settle_error = abs(iload - $ifinal)/$ifinal
meas tran tstep when v(d0)=$vhalf rise=1
meas tran tsettle when settle_error=2e-3 cross=last
let settle_ns = (tsettle - tstep)*1e9
meas tran error_end find settle_error at=650n
let residue_end_pct = error_end*100
echo "settle_ns = $&settle_ns"
echo "residue_end_pct = $&residue_end_pct"
.endc
.end

* cal_ladder: tap voltages, ratio and the preload of C_int
.include build/cal_ladder.spice

vsupply vdd 0 {vdd}

* bandgap output with its source impedance
vrefsrc vrefs 0 0.9
rrefsrc vrefs vref 50

xladder vref vcm vrp vrn vthp vthn 0 cal_ladder

* integrator switch and bias_gen gate loads on the taps
cvcm vcm 0 0.5p
cvrp vrp 0 0.2p
cvrn vrn 0 0.2p
cvthp vthp 0 0.1p
cvthn vthn 0 0.1p

* preload gate from the logic buffer
vrun runs 0 pwl(0 0 20n 0 20.2n {vdd})
rrun runs runi 500
xbuf runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* C_int as two anti-parallel MIM halves, plates starting at the common mode
xcint1 cp cn sky130_fd_pr__cap_mim_m3_1 w=55.8 l=55.8 mf=1
xcint2 cn cp sky130_fd_pr__cap_mim_m3_1 w=55.8 l=55.8 mf=1
xswp vthp run cp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswn vthn run cn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ic v(cp)=0.45 v(cn)=0.45

.control
set noaskquit

op
let vthp_v = v(vthp)
let vrp_v = v(vrp)
let vcm_v = v(vcm)
let vrn_v = v(vrn)
let vthn_v = v(vthn)
let ratio = (v(vthp) - v(vthn))/(v(vrp) - v(vrn))
let ratio_error_pct = 100*(ratio/2 - 1)
let iref_ua = -i(vrefsrc)*1e6
let vth_final = v(vthp) - v(vthn)
let vhalf = v(vdd)/2
set vth_final = "$&vth_final"
set vhalf = "$&vhalf"
echo "vthp_v = $&vthp_v"
echo "vrp_v = $&vrp_v"
echo "vcm_v = $&vcm_v"
echo "vrn_v = $&vrn_v"
echo "vthn_v = $&vthn_v"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "iref_ua = $&iref_ua"

* preload from 0 V differential
save v(cp) v(cn) v(run)
tran 0.2n 800n
meas tran tclose when v(run)=$vhalf rise=1
let residue = abs(v(cp) - v(cn) - $vth_final)
let tcheck = tclose + 500n
meas tran residue_end find residue at=$&tcheck
let residue_pct = residue_end/0.3*100
meas tran tsettle when residue=0.3m cross=last
let settle_ns = (tsettle - tclose)*1e9
echo "residue_pct = $&residue_pct"
echo "settle_ns = $&settle_ns"
.endc
.end

gm_cell: transconductance over the tune range, output resistance and common mode
.include build/gm_cell.spice
.include build/bias_gen.spice
.include build/tune_gen.spice

* references as the IP sees them
vdd vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 20meg
vcmsrc vcmref 0 0.45
rcm vcmref vcm 5k
rdac ibdac 0 70k
itune itune 0 4u
rtune itune 0 20meg
xbias ibias vcm ibdac vbp vbpt vbpc vbn vbnc vdd 0 bias_gen
xtune itune vtn vtp vtune vdd 0 tune_gen

* inputs from the previous cell's output resistance
vinp inps 0 dc 0.45 ac 0.5
vinn inns 0 dc 0.45 ac -0.5
rinp inps inp 1k
rinn inns inn 1k

* cell with its outputs held at vcm
xdut inp inn outp outn outp outn vbp vbpt vbpc vbn vbnc vtn vtp vdd 0 gm_cell
voutp outp 0 dc 0.45 ac 0
voutn outn 0 dc 0.45 ac 0

* the same cell with free outputs, loaded like node N1
xfree inp inn freep freen freep freen vbp vbpt vbpc vbn vbnc vtn vtp vdd 0 gm_cell
rfree freep freen 10k
cfree freep freen 1.2p

.control
set num_threads=1
let gm = vector(64)
let code = 0
while code < 64
  alter itune dc = 4u + code*0.25u
  op
  ac lin 1 10k 10k
  let gm[code] = real(i(voutp))
  let code = code + 1
end
let gm_code0_us = 1e6*gm[0]
let gm_code32_us = 1e6*gm[32]
let gm_code63_us = 1e6*gm[63]
let steps = gm[1,63]/gm[0,62] - 1
let step_worst_pct = 100*vecmax(abs(steps))
let step_min_pct = 100*vecmin(steps)
echo "gm_code0_us = $&gm_code0_us"
echo "gm_code32_us = $&gm_code32_us"
echo "gm_code63_us = $&gm_code63_us"
echo "step_worst_pct = $&step_worst_pct"
echo "step_min_pct = $&step_min_pct"

* bias point at code 32
alter itune dc = 12u
op
let out_cm_v = (v(freep)+v(freen))/2
let fold_v = v(xdut.fp)
let source_v = v(xdut.sp)
let tap_a_v = v(xdut.a)
let gate_v = v(xdut.g)
let cm_node_v = v(xdut.cm)
echo "out_cm_v = $&out_cm_v"
echo "fold_v = $&fold_v"
echo "source_v = $&source_v"
echo "tap_a_v = $&tap_a_v"
echo "gate_v = $&gate_v"
echo "cm_node_v = $&cm_node_v"

* output resistance a side, differential drive at the outputs
alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=0.5
alter voutn acmag=-0.5
ac lin 1 10k 10k
let rout_mohm = -0.5/real(i(voutp))/1e6
echo "rout_mohm = $&rout_mohm"
.endc
.end

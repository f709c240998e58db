gm_cell: transconductance and delay over the tune range, output resistance, common mode and headroom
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
xbias ibias vcm ibdac vbp vbpt vbpc vbn vbnc vbt vbs cmr vdd 0 bias_gen
xtune itune vtn vtp vtune vdd 0 tune_gen

* inputs from the previous cell's output resistance
vinp inps 0 dc 0.45 ac 0.5
vinn inns 0 dc 0.45 ac -0.5
rinp inps inp 1k
rinn inns inn 1k

* cell with its outputs held at vcm
xdut inp inn outp outn outp outn vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp outp 0 dc 0.45 ac 0
voutn outn 0 dc 0.45 ac 0

* the same cell with free outputs, loaded like node N1
xfree inp inn freep freen freep freen vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
rfree freep freen 10k
cfree freep freen 1.2p
ipushp 0 freep dc 0
ipushn 0 freen dc 0

.option klu

.control
set num_threads=1
let gm = vector(64)
let delay = vector(64)
let cm_rest = 0
let code = 0
while code < 64
  alter itune dc = 4u + code*0.25u

  * One sweep serves both points, so the cell is solved once a code. A linear sweep of
  * two points gives a single one in ngspice 45, so it takes three and skips the middle.
  ac lin 3 10k 4meg
  let current = i(voutp)
  let gm[code] = real(current[0])

  * delay from the phase of i(voutp) against the pins, positive for a lagging cell
  let gain = current/(v(inp)-v(inn))
  let delay[code] = -ph(gain[2])/(2*pi*4e6)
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

let delay_code0_ns = 1e9*delay[0]
let delay_code32_ns = 1e9*delay[32]
let delay_code63_ns = 1e9*delay[63]
let delay_most = vecmax(delay)
let delay_least = vecmin(delay)
let delay_ns = 1e9*delay_most
if abs(delay_least) gt abs(delay_most)
  let delay_ns = 1e9*delay_least
end
echo "delay_code0_ns = $&delay_code0_ns"
echo "delay_code32_ns = $&delay_code32_ns"
echo "delay_code63_ns = $&delay_code63_ns"
echo "delay_ns = $&delay_ns"

* bias point at code 32
alter itune dc = 12u
op
let out_cm_v = (v(freep)+v(freen))/2
let fold_v = v(xdut.fp)
let source_v = v(xdut.sp)
let tap_a_v = v(xdut.a)
let gate_v = v(xdut.g)
let sense_drop_v = v(vdd) - v(xdut.cm)
let reference_drop_v = v(vdd) - v(cmr)
echo "out_cm_v = $&out_cm_v"
echo "fold_v = $&fold_v"
echo "source_v = $&source_v"
echo "tap_a_v = $&tap_a_v"
echo "gate_v = $&gate_v"
echo "sense_drop_v = $&sense_drop_v"
echo "reference_drop_v = $&reference_drop_v"

* saturation headroom from node voltages alone, worse side
let cascode_source = v(xdut.up)
if v(xdut.un) gt cascode_source
  let cascode_source = v(xdut.un)
end
let sink_vds_v = v(xdut.fp)
if v(xdut.fn) lt sink_vds_v
  let sink_vds_v = v(xdut.fn)
end
let top_source_vsd_v = v(vdd) - cascode_source
let vbpc_v = v(vbpc)
echo "top_source_vsd_v = $&top_source_vsd_v"
echo "sink_vds_v = $&sink_vds_v"
echo "vbpc_v = $&vbpc_v"

* top current a side of the free cell, the smaller side
let top_p = @m.xfree.xm15a.msky130_fd_pr__pfet_01v8[id] + @m.xfree.xm15b.msky130_fd_pr__pfet_01v8[id]
let top_n = @m.xfree.xm16a.msky130_fd_pr__pfet_01v8[id] + @m.xfree.xm16b.msky130_fd_pr__pfet_01v8[id]
let top_current_ua = 1e6*top_p
if top_n lt top_p
  let top_current_ua = 1e6*top_n
end
echo "top_current_ua = $&top_current_ua"

* Saturation margin, V_DS - V_DSAT, of the free cell's signal path and CMFB amplifier and of
* bias_gen's replicas. The worst device goes on a line of its own, without an equals sign, so
* that it is not read as a figure.
let sat_margin = 10
set sat_worst = none
foreach device xm9a xm9b xm10a xm10b xm11a xm11b xm12a xm12b xm8 xmta xmtb xma xmb xmf1 xmf2 xmf3 xmf4 xmc3
  let margin = @m.xfree.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xfree.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt sat_margin
    let sat_margin = margin
    set sat_worst = xfree.$device
  end
end
foreach device xm1a xm1b xm2a xm2b xm3a xm3b xm4a xm4b xm5a xm5b xm5c xm5d xm6 xm7 xm15a xm15b xm16a xm16b xm17a xm17b xm18a xm18b xml1 xml2
  let margin = @m.xfree.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xfree.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt sat_margin
    let sat_margin = margin
    set sat_worst = xfree.$device
  end
end
foreach device xmt7 xmt8 xmqa xmqn xmqy xmqz xmns xmnr
  let margin = @m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin lt sat_margin
    let sat_margin = margin
    set sat_worst = xbias.$device
  end
end
foreach device xmt6a xmt6c xmt9 xmt5 xmqt xmql xmqlc xmqx xmqxc
  let margin = @m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin lt sat_margin
    let sat_margin = margin
    set sat_worst = xbias.$device
  end
end
let sat_margin_mv = 1e3*sat_margin
echo "sat_margin_mv = $&sat_margin_mv"
echo "least saturation margin in $sat_worst"

* common-mode shift of the free cell for 1 uA into each output
let const.cm_rest = out_cm_v
alter ipushp dc = 1u
alter ipushn dc = 1u
op
let cm_mv_per_ua = 1e3*((v(freep)+v(freen))/2 - cm_rest)
echo "cm_mv_per_ua = $&cm_mv_per_ua"
alter ipushp dc = 0
alter ipushn dc = 0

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

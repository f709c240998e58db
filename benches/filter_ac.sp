filter_ac: response of the filter at a fixed tune code, into the ADC load
.include build/gm_cell.spice
.include build/bias_gen.spice
.include build/tune_gen.spice
.include spice/filter.spice

.param code=32

* references as the IP sees them
vdd vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 20meg
vcmsrc vcmref 0 0.45
rcm vcmref vcm 5k
rdac ibdac 0 70k
itune itune 0 {4u + code*0.25u}
rtune itune 0 20meg
xbias ibias vcm ibdac vbp vbpt vbpc vbn vbnc vbt vbs cmr vdd 0 bias_gen
xtune itune vtn vtp vtune vdd 0 tune_gen

* sensor front end, 1 kOhm a side
vinp inps 0 dc 0.45 ac 0.5
vinn inns 0 dc 0.45 ac -0.5
rinp inps inp 1k
rinn inns inn 1k

xfilter inp inn n1p n1n n2p n2n outp outn n1p n1n n2p n2n outp outn
+ vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 filter

* ADC sampling load
cadcp outp 0 0.5p
cadcn outn 0 0.5p

* one more cell on the same lines, outputs held at vcm, for gm at this code
vgmp gmps 0 dc 0.45 ac 0.5
vgmn gmns 0 dc 0.45 ac -0.5
rgmp gmps gmp 1k
rgmn gmns gmn 1k
xheld gmp gmn heldp heldn heldp heldn vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
vheldp heldp 0 dc 0.45 ac 0
vheldn heldn 0 dc 0.45 ac 0

.control
set num_threads=1
op
let out_cm_v = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm_v"
ac dec 50 10k 30meg
let h = v(outp)-v(outn)
let mag = vdb(h)
meas ac gain_db find mag at=10k
let lim = gain_db - 3
meas ac fc_hz when mag=lim
meas ac alias_db find mag at=12meg
let fc_mhz = fc_hz/1e6
let alias_rel_db = alias_db - gain_db
echo "fc_mhz = $&fc_mhz"
echo "alias_rel_db = $&alias_rel_db"
let ph = unwrap(cph(h))
let gd = -deriv(ph)/(2*pi)
meas ac gd_dc find gd at=20k
meas ac gd_3m find gd at=3meg
let gd_dc_ns = gd_dc*1e9
let gd_var_ns = abs(gd_3m - gd_dc)*1e9
echo "gd_dc_ns = $&gd_dc_ns"
echo "gd_var_ns = $&gd_var_ns"

* cutoff against the prototype's 1.7557 gm/C_unit, with C_unit from N3's MIM alone (c3 = 5/6),
* so the figure holds the device share of the nodes and the cells' delay
let gm = real(i(vheldp)[0] - i(vheldn)[0])/2
let c3_mim = @c.xfilter.xc3a.c1[capacitance] + @c.xfilter.xc3b.c1[capacitance] + @c.xfilter.xc3c.c1[capacitance] + @c.xfilter.xc3d.c1[capacitance]
let fc_gm_c_hz = 1.7557*gm/(2*pi*c3_mim/(5/6))
let gm_us = 1e6*gm
let fc_vs_gm_c_pct = 100*(fc_hz/fc_gm_c_hz - 1)
echo "gm_us = $&gm_us"
echo "fc_vs_gm_c_pct = $&fc_vs_gm_c_pct"
.endc
.end

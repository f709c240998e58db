* Third-order Bessel gm-C ladder: six transconductors on three floating MIM capacitors

.subckt filter inp inn n1p n1n n2p n2n outp outn s1p s1n s2p s2n s3p s3n
+ vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss

* Every cell reaches its node through a pair of 0 V probes, which give its output current
* in place and, unlike a device, draw no mismatch.

* Source resistor and first shunt capacitor (node N1)
xgin inp inn gin_outp gin_outn s1p s1n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
vprobe_gin_p gin_outp n1p 0
vprobe_gin_n gin_outn n1n 0
xgrs n1n n1p grs_outp grs_outn s1p s1n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
vprobe_grs_p grs_outp n1p 0
vprobe_grs_n grs_outn n1n 0

* Gyrator for the series inductor (node N2)
xg12 n2n n2p g12_outp g12_outn s1p s1n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
vprobe_g12_p g12_outp n1p 0
vprobe_g12_n g12_outn n1n 0
xg21 n1p n1n g21_outp g21_outn s2p s2n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
vprobe_g21_p g21_outp n2p 0
vprobe_g21_n g21_outn n2n 0
xg23 outn outp g23_outp g23_outn s2p s2n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
vprobe_g23_p g23_outp n2p 0
vprobe_g23_n g23_outn n2n 0

* Last shunt capacitor (node N3, the output)
xg32 n2p n2n g32_outp g32_outn s3p s3n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
vprobe_g32_p g32_outp outp 0
vprobe_g32_n g32_outn outn 0

* Node capacitors as anti-parallel halves (N3 in quarters), trimmed so that each node's total,
* cells' parasitics and CMFB capacitors included, follows the prototype's c1, l2 and c3 at the
* gm halfway between the two codes that typical can calibrate to.
* N3 also leaves room for the ADC's 0.5 pF a side.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 W=7.33 L=7.33 MF=1 m=1
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 W=7.33 L=7.33 MF=1 m=1
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
xc3a outp outn sky130_fd_pr__cap_mim_m3_1 W=30.52 L=30.52 MF=1 m=1
xc3b outn outp sky130_fd_pr__cap_mim_m3_1 W=30.52 L=30.52 MF=1 m=1
xc3c outp outn sky130_fd_pr__cap_mim_m3_1 W=30.52 L=30.52 MF=1 m=1
xc3d outn outp sky130_fd_pr__cap_mim_m3_1 W=30.52 L=30.52 MF=1 m=1

* Wire loads: node lines about 150 um, sense lines about 80 um
cw_n1p n1p vss 15f
cw_n1n n1n vss 15f
cw_n2p n2p vss 15f
cw_n2n n2n vss 15f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_s1p s1p vss 8f
cw_s1n s1n vss 8f
cw_s2p s2p vss 8f
cw_s2n s2n vss 8f
cw_s3p s3p vss 8f
cw_s3n s3n vss 8f
.ends filter

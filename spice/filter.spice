* Third-order Bessel gm-C ladder: six transconductors on three floating MIM capacitors

.subckt filter inp inn n1p n1n n2p n2n outp outn s1p s1n s2p s2n s3p s3n
+ vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss

* Source resistor and first shunt capacitor (node N1)
xgin inp inn n1p n1n s1p s1n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
xgrs n1n n1p n1p n1n s1p s1n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell

* Gyrator for the series inductor (node N2)
xg12 n2n n2p n1p n1n s1p s1n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
xg21 n1p n1n n2p n2n s2p s2n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell
xg23 outn outp n2p n2n s2p s2n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell

* Last shunt capacitor (node N3, the output)
xg32 n2p n2n outp outn s3p s3n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell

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

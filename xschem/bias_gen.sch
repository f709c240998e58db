v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines from ibias, with the CMFB references and the sink replica} -420 -820 0 0 0.5 0.5 {}
T {Reference} -120 -680 0 0 0.35 0.35 {}
T {MR1 (10/2) takes the 10 uA of ibias, and MR2 (30/2, nf 3) puts
three times that into the vbp diode MP1 (240/2, nf 6), the unit of
every PMOS source. The injection and tail sources of seven cells
load vbp with about 105 pF, and a 10 uA diode took 9 us to settle after
power-up, so the diode runs at 30 uA. MP2 (80/2) sends 10 uA out
of ibdac as the reference of the tune DAC.} -120 -635 0 0 0.25 0.25 {}
T {Cascode gates} 700 -680 0 0 0.35 0.35 {}
T {MR3 drives 10 uA into the small diode MP3 (0.6/0.5), which holds vbpc
a fixed overdrive above that of the cascodes (about 0.17 V at slow and
0.7 V at fast), so vbpc never reaches the rail. MP4 feeds the NMOS
diode MN1 (0.64/0.35), which sets vbnc and with it the folding nodes.
It is short and narrow because then its threshold falls at fast as much
as that of the cascodes, and the folding node stays at 0.19 V at every
corner. A 2/2 diode let it rise by 30 mV from slow to fast, and then it
can't be both 100 mV above the sinks' saturation at slow and low enough
for the cascodes at the output trough at fast. Being one small device,
MN1 moves every folding node by its mismatch (about 7 mV sigma).} 700 -635 0 0 0.25 0.25 {}
T {Tail line} 1600 -680 0 0 0.35 0.35 {}
T {MP5 (240/2) drives 30 uA into MNT (480/4, nf 24),
24 units of 20 um, so vbt gives 1.25 uA to each 20/4
unit in the cells and in the replicas. The wide
unit keeps the amplifier tails saturated at slow.
vbt carries about 90 pF of gates, and at 10 uA it
settled only about 5 us after power-up at slow, so
the replica's common-mode loop was still moving in
the first window and some samples lost their MSB.} 1600 -635 0 0 0.25 0.25 {}
T {Sense current} 1540 580 0 0 0.35 0.35 {}
T {MRS, 14 devices of 2.5/0.15 in
series with their gates at vcm,
runs saturated into the diode
MNS (4/8), which sets vbs. Its
current tracks the square of
the triode overdrive.} 1540 625 0 0 0.25 0.25 {}
T {Common-mode reference} 1990 580 0 0 0.35 0.35 {}
T {MRA and MRB are two triode stacks equal
to those of a cell, gates at vcm, from vdd
to cmr, with the sink MNR on vbs.
cmr is the cm voltage that a cell has
when its outputs sit at vcm. MNR is 6.02/8,
0.3% wider than MC3: the amplifier leaves
the nodes about 4 mV under the replica's
input common mode at 6/8, and the filter's
gm follows its input common mode.} 1990 625 0 0 0.25 0.25 {}
T {Sink replica} 2690 580 0 0 0.35 0.35 {}
T {Half of one cell side, built from single instances of the cell's own devices. MT6A (one
injection source) and MT6C (one tail quarter) feed MT9 (one pair half, gate at vcm) and the
folding node rfold. MQN (540/4, 27 units on vbt, 33.75 uA) draws through MQA (100/1) from
the diode MQL, one top-source half, whose gate ptr drives MQT, another. The cascode MQLC, one
cascode half, holds MQL's drain where the cells' top sources have theirs, so MQT carries what
MQL does and the top current is a ratio of vbt at every corner. MQA's gate is on vbnc, which
keeps MQN's drain near 0.25 V at every corner, where a copy of the amplifier tail's node had
cost it 4% at slow. MT5 and MT7, one half each of the top and NMOS cascodes, lead into vbn,
which the sink copy MT8 (one sink half) takes as its gate. The PMOS cascodes have their wells
on their sources, as in the cell. The sinks of a cell then carry the pair current plus the
top current at balance, and the CMFB corrects only mismatch. The replica nodes carry 3 fF
wire loads. The bias lines are loaded in the level above.} 2690 625 0 0 0.25 0.25 {}
T {Top-source reference} 4000 580 0 0 0.35 0.35 {}
T {MQX (17.85/0.5, nf 5) is the diode of vbpt,
where the RL of every cell returns. Like MQL
it is one top-source half under a cascode
half, MQXC, and it is fed as MQL is, through
MQY (100/1) from MQZ (540/4, 27 units), so
vbpt sits at the top sources' gate voltage for
the replica's top current and the amplifiers
balance with no current in RL.
The replica keeps its own diode on ptr,
which vbpt does not load. At power-up
the cells' pt nodes sit at vdd, and
their RL currents would lift a shared
node, cut the replica's top copy and
with it vbn, and the IP would latch
with its top sources off. rty, qxc and
vbpt carry 3 fF wire loads here.} 4000 625 0 0 0.25 0.25 {}
N -120 -420 4150 -420 {lab=vdd}
N -120 520 4150 520 {lab=vss}
N 0 420 0 450 {}
N 0 450 0 520 {lab=vss}
N 250 420 250 450 {}
N 250 450 250 520 {lab=vss}
N 250 -370 250 -340 {}
N 250 -420 250 -370 {lab=vdd}
N 500 -370 500 -340 {}
N 500 -420 500 -370 {lab=vdd}
N 40 420 210 420 {lab=ibias}
N 0 -100 0 390 {lab=ibias}
N 0 330 80 330 {lab=ibias}
N 80 330 80 420 {lab=ibias}
N 290 -340 460 -340 {lab=vbp}
N 250 -310 250 390 {lab=vbp}
N 290 -340 330 -340 {}
N 330 -340 330 -250 {}
N 250 -250 330 -250 {}
N 400 -340 400 -300 {lab=vbp}
N 500 -310 500 -220 {lab=ibdac}
N 800 420 800 450 {}
N 800 450 800 520 {lab=vss}
N 1050 420 1050 450 {}
N 1050 450 1050 520 {lab=vss}
N 800 -370 800 -340 {}
N 800 -420 800 -370 {lab=vdd}
N 1050 -370 1050 -340 {}
N 1050 -420 1050 -370 {lab=vdd}
N 740 -340 760 -340 {}
N 740 -340 740 -250 {}
N 740 -250 800 -250 {}
N 800 -310 800 390 {lab=vbpc}
N 800 0 860 0 {lab=vbpc}
N 740 420 760 420 {lab=ibias}
N 990 -340 1010 -340 {lab=vbp}
N 1050 -310 1050 390 {lab=vbnc}
N 1090 420 1110 420 {}
N 1110 330 1110 420 {}
N 1050 330 1110 330 {}
N 1050 0 1110 0 {lab=vbnc}
N 1350 -370 1350 -340 {}
N 1350 -420 1350 -370 {lab=vdd}
N 1350 420 1350 450 {}
N 1350 450 1350 520 {lab=vss}
N 1290 -340 1310 -340 {lab=vbp}
N 1350 -310 1350 390 {lab=vbt}
N 1390 420 1410 420 {}
N 1410 330 1410 420 {}
N 1350 330 1410 330 {}
N 1350 0 1410 0 {lab=vbt}
N 1650 -390 1650 -370 {lab=vdd,mrs[1:13]}
N 1650 -310 1650 -290 {lab=mrs[1:13],vbs}
N 1590 -340 1610 -340 {lab=vcm}
N 1650 -340 1710 -340 {lab=vdd}
N 1650 420 1650 450 {}
N 1650 450 1650 520 {lab=vss}
N 1690 420 1710 420 {}
N 1710 330 1710 420 {}
N 1650 330 1710 330 {}
N 1650 -100 1650 390 {lab=vbs}
N 2050 -390 2050 -370 {lab=vdd,mra[1:9]}
N 2350 -390 2350 -370 {lab=vdd,mrb[1:9]}
N 2050 -310 2050 -290 {lab=mra[1:9],cmr}
N 2350 -310 2350 -290 {lab=mrb[1:9],cmr}
N 1990 -340 2010 -340 {lab=vcm}
N 2390 -340 2410 -340 {lab=vcm}
N 2050 -340 2110 -340 {lab=vdd}
N 2290 -340 2350 -340 {lab=vdd}
N 2200 420 2200 450 {}
N 2200 450 2200 520 {lab=vss}
N 2140 420 2160 420 {lab=vbs}
N 2200 -100 2200 390 {lab=cmr}
N 2750 -370 2750 -340 {}
N 2750 -420 2750 -370 {lab=vdd}
N 2950 -370 2950 -340 {}
N 2950 -420 2950 -370 {lab=vdd}
N 3150 -370 3150 -340 {}
N 3150 -420 3150 -370 {lab=vdd}
N 3400 -370 3400 -340 {}
N 3400 -420 3400 -370 {lab=vdd}
N 3150 420 3150 450 {}
N 3150 450 3150 520 {lab=vss}
N 3400 420 3400 450 {}
N 3400 450 3400 520 {lab=vss}
N 2690 -340 2710 -340 {lab=vbp}
N 2990 -340 3010 -340 {lab=vbp}
N 2750 -310 2750 -280 {lab=rsp}
N 2750 -280 2950 -280 {lab=rsp}
N 2950 -310 2950 -280 {lab=rsp}
N 2850 -280 2850 -190 {lab=rsp}
N 2850 -190 2850 -160 {}
N 2790 -160 2810 -160 {lab=vcm}
N 2850 -130 2850 240 {lab=rfold}
N 2850 240 3150 240 {lab=rfold}
N 3150 -310 3150 -230 {lab=rtop}
N 3090 -200 3110 -200 {lab=vbpc}
N 3150 -200 3210 -200 {lab=rtop}
N 3150 -170 3150 30 {lab=vbn}
N 3150 -70 3210 -70 {lab=vbn}
N 3090 60 3110 60 {lab=vbnc}
N 3150 60 3210 60 {lab=vss}
N 3150 90 3150 390 {lab=rfold}
N 3090 420 3110 420 {lab=vbn}
N 3190 -340 3360 -340 {lab=ptr}
N 3300 -340 3300 -260 {lab=ptr}
N 3400 -310 3400 -230 {lab=qlc}
N 3400 -170 3400 30 {lab=ptr}
N 3340 60 3400 60 {lab=vss}
N 3400 90 3400 390 {lab=rta}
N 3340 420 3360 420 {lab=vbt}
N 2850 -240 2910 -240 {}
N 2790 100 2850 100 {}
N 3090 -280 3150 -280 {}
N 3340 -120 3400 -120 {}
N 3340 240 3400 240 {}
N 4020 -420 4020 -370 {lab=vdd}
N 4020 -370 4020 -340 {}
N 3960 -340 3980 -340 {lab=vbpt}
N 3960 -340 3960 -260 {lab=vbpt}
N 4020 -310 4020 -230 {lab=qxc}
N 4020 -170 4020 30 {lab=vbpt}
N 4020 90 4020 390 {lab=rty}
N 4020 60 4080 60 {lab=vss}
N 3960 60 3980 60 {lab=vbnc}
N 3960 240 4020 240 {lab=rty}
N 4020 -30 4080 -30 {lab=vbpt}
N 4020 420 4020 450 {}
N 4020 450 4020 520 {lab=vss}
N 3960 420 3980 420 {lab=vbt}
N 3960 -100 4020 -100 {lab=vbpt}
N 3440 60 3460 60 {lab=vbnc}
N 3340 -200 3360 -200 {lab=vbpc}
N 3400 -200 3460 -200 {lab=qlc}
N 3460 -200 3460 -260 {lab=qlc}
N 3400 -260 3500 -260 {lab=qlc}
N 3960 -200 3980 -200 {lab=vbpc}
N 4020 -200 4080 -200 {lab=qxc}
N 4080 -200 4080 -260 {lab=qxc}
N 4020 -260 4120 -260 {lab=qxc}
C {ipin.sym} -420 -320 0 0 {name=p1 lab=ibias}
C {ipin.sym} -420 -280 0 0 {name=p2 lab=vcm}
C {opin.sym} -420 -240 0 0 {name=p3 lab=ibdac}
C {opin.sym} -420 -200 0 0 {name=p4 lab=vbp}
C {opin.sym} -420 -160 0 0 {name=p5 lab=vbpt}
C {opin.sym} -420 -120 0 0 {name=p6 lab=vbpc}
C {opin.sym} -420 -80 0 0 {name=p7 lab=vbn}
C {opin.sym} -420 -40 0 0 {name=p8 lab=vbnc}
C {opin.sym} -420 0 0 0 {name=p9 lab=vbt}
C {opin.sym} -420 40 0 0 {name=p10 lab=vbs}
C {opin.sym} -420 80 0 0 {name=p11 lab=cmr}
C {iopin.sym} -420 120 0 0 {name=p12 lab=vdd}
C {iopin.sym} -420 160 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 420 0 1 {name=MR1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 420 0 0 {name=MR2 W=30 L=2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 270 -340 0 1 {name=MP1 W=240 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -340 0 0 {name=MP2 W=80 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -340 0 0 {name=MP3 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 420 0 0 {name=MR3 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1030 -340 0 0 {name=MP4 W=80 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -340 0 0 {name=MP5 W=240 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1370 420 0 1 {name=MNT W=480 L=4 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1070 420 0 1 {name=MN1 W=0.64 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1630 -340 0 0 {name=MRS[1:14] W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1670 420 0 1 {name=MNS W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -340 0 0 {name=MRA[1:10] W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2370 -340 0 1 {name=MRB[1:10] W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 420 0 0 {name=MNR W=6.02 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -340 0 0 {name=MQX W=17.85 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 60 0 0 {name=MQY W=100 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 420 0 0 {name=MQZ W=540 L=4 nf=27 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2730 -340 0 0 {name=MT6A W=162 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2970 -340 0 1 {name=MT6C W=162 L=2.8 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -160 0 0 {name=MT9 W=180 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -200 0 0 {name=MQLC W=27 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MQXC W=27 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 60 0 1 {name=MQA W=100 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 420 0 0 {name=MQN W=540 L=4 nf=27 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -340 0 0 {name=MQL W=17.85 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3170 -340 0 1 {name=MQT W=17.85 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3130 -200 0 0 {name=MT5 W=27 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3130 60 0 0 {name=MT7 W=64 L=0.75 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3130 420 0 0 {name=MT8 W=135 L=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {parax_cap.sym} 2790 110 0 0 {name=CW_rfold gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 3090 -270 0 0 {name=CW_rtop gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 3340 -110 0 0 {name=CW_ptr gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 3960 250 0 0 {name=CW_rty gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 3960 -90 0 0 {name=CW_vbpt gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 2880 -230 0 0 {name=CW_rsp gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 3340 250 0 0 {name=CW_rta gnd=vss value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} -120 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 520 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -100 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 -300 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 -220 0 1 {name=l5 sig_type=std_logic lab=ibdac}
C {lab_pin.sym} 860 0 0 1 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 420 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 990 -340 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1110 0 0 1 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1290 -340 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1410 0 0 1 {name=l11 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1650 -390 0 0 {name=l12 sig_type=std_logic lab=vdd,mrs[1:13]}
C {lab_pin.sym} 1650 -290 0 0 {name=l13 sig_type=std_logic lab=mrs[1:13],vbs}
C {lab_pin.sym} 1590 -340 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1710 -340 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -100 0 1 {name=l16 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 2050 -390 0 0 {name=l17 sig_type=std_logic lab=vdd,mra[1:9]}
C {lab_pin.sym} 2350 -390 0 1 {name=l18 sig_type=std_logic lab=vdd,mrb[1:9]}
C {lab_pin.sym} 2050 -290 0 0 {name=l19 sig_type=std_logic lab=mra[1:9],cmr}
C {lab_pin.sym} 2350 -290 0 1 {name=l20 sig_type=std_logic lab=mrb[1:9],cmr}
C {lab_pin.sym} 1990 -340 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2410 -340 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2110 -340 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2290 -340 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 420 0 0 {name=l25 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 2200 -100 0 1 {name=l26 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 2690 -340 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3010 -340 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2790 -160 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3090 -200 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3210 -200 0 1 {name=l31 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 3210 -70 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3090 60 0 0 {name=l33 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3210 60 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3090 420 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3340 60 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 420 0 0 {name=l37 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2910 -240 0 1 {name=l41 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 2790 100 0 0 {name=l42 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 3090 -280 0 0 {name=l43 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 3340 -120 0 0 {name=l44 sig_type=std_logic lab=ptr}
C {lab_pin.sym} 3340 240 0 0 {name=l45 sig_type=std_logic lab=rta}
C {lab_pin.sym} 4080 -30 0 1 {name=l47 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 3960 420 0 0 {name=l48 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 4080 60 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 60 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3960 240 0 0 {name=l51 sig_type=std_logic lab=rty}
C {lab_pin.sym} 3460 60 0 1 {name=l52 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 3300 -260 0 0 {name=l53 sig_type=std_logic lab=ptr}
C {lab_pin.sym} 3340 -200 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3500 -260 0 1 {name=l55 sig_type=std_logic lab=qlc}
C {lab_pin.sym} 3960 -260 0 0 {name=l56 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 3960 -200 0 0 {name=l57 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4120 -260 0 1 {name=l58 sig_type=std_logic lab=qxc}
C {parax_cap.sym} 3500 -250 0 0 {name=CW_qlc gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 4120 -250 0 0 {name=CW_qxc gnd=vss value=3f m=1 lvs_ignore=open}

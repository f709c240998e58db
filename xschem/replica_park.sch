v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica power-down: its bias gates to their off rails and its outputs joined} -420 -720 0 0 0.5 0.5 {}
T {PMOS gate lines} 40 80 0 0 0.35 0.35 {}
T {vbp, vbpc and vtp reach the replica through transmission
gates, MPN and MPP (10/0.15 each), so no device enters a
current path of the replica. At slow they have 110 to 180
Ohm, and the replica's own gates (10 pF on vbp) follow the
shared line within a few ns, sharing its kicks in every
window. MPC (1/0.5) pulls the replica's side to vdd while
parked. It is long for low leakage: while calibrating, the
drop across the gates stays below 1 nV at fast.} 40 125 0 0 0.25 0.25 {}
T {NMOS gate lines} 740 80 0 0 0.35 0.35 {}
T {vbn, vbnc, vbt, vbs and vtn reach the replica
through the same gates, MNN and MNP (10/0.15), for
the same reasons. At slow they have 0.5 to 1.8 kOhm,
but 37 kOhm on vbnc, which sits at 0.88 V, where both
halves are near threshold. Against the 0.6 pF of the
cascode gates that is still a lag of about 20 ns.
MNC (1/0.5) pulls the replica's side to vss while
parked, and leaks at most 4 nV across the gates at
fast while calibrating. The cascode gates go off with the sources,
so no current reaches the joined outputs from the
top, and pt stays on vbpt through the cell's own RL,
ready for the next start.} 740 125 0 0 0.25 0.25 {}
T {Output join} 1440 80 0 0 0.35 0.35 {}
T {MJN and MJP (1/0.15) join gop and gon
while parked, once hold has taken C_int and
its preload taps off them. They are small
because their junctions add to the parasitic
that the flip counts twice on C_int.} 1440 125 0 0 0.25 0.25 {}
N -40 -500 1760 -500 {lab=vdd}
N -40 400 1760 400 {lab=vss}
N 60 -260 320 -260 {lab=vbp,vbpc,vtp}
N 160 -260 160 -230 {lab=vbp,vbpc,vtp}
N 320 -260 320 -230 {lab=vbp,vbpc,vtp}
N 160 -170 160 -140 {lab=vbp_replica,vbpc_replica,vtp_replica}
N 320 -170 320 -140 {lab=vbp_replica,vbpc_replica,vtp_replica}
N 160 -140 560 -140 {lab=vbp_replica,vbpc_replica,vtp_replica}
N 480 -310 480 -140 {lab=vbp_replica,vbpc_replica,vtp_replica}
N 480 -500 480 -370 {lab=vdd}
N 80 -200 120 -200 {lab=park_b}
N 240 -200 280 -200 {lab=park}
N 400 -340 440 -340 {lab=park_b}
N 160 -200 200 -200 {lab=vss}
N 320 -200 360 -200 {lab=vdd}
N 480 -340 520 -340 {lab=vdd}
N 760 -260 1020 -260 {lab=vbn,vbnc,vbt,vbs,vtn}
N 860 -260 860 -230 {lab=vbn,vbnc,vbt,vbs,vtn}
N 1020 -260 1020 -230 {lab=vbn,vbnc,vbt,vbs,vtn}
N 860 -170 860 -140 {lab=vbn_replica,vbnc_replica,vbt_replica,vbs_replica,vtn_replica}
N 1020 -170 1020 -140 {lab=vbn_replica,vbnc_replica,vbt_replica,vbs_replica,vtn_replica}
N 860 -140 1260 -140 {lab=vbn_replica,vbnc_replica,vbt_replica,vbs_replica,vtn_replica}
N 1180 -140 1180 -30 {lab=vbn_replica,vbnc_replica,vbt_replica,vbs_replica,vtn_replica}
N 1180 30 1180 400 {lab=vss}
N 780 -200 820 -200 {lab=park_b}
N 940 -200 980 -200 {lab=park}
N 1100 0 1140 0 {lab=park}
N 860 -200 900 -200 {lab=vss}
N 1020 -200 1060 -200 {lab=vdd}
N 1180 0 1220 0 {lab=vss}
N 1440 -260 1660 -260 {lab=gop}
N 1500 -260 1500 -230 {lab=gop}
N 1660 -260 1660 -230 {lab=gop}
N 1500 -170 1500 -140 {lab=gon}
N 1660 -170 1660 -140 {lab=gon}
N 1500 -140 1720 -140 {lab=gon}
N 1420 -200 1460 -200 {lab=park}
N 1580 -200 1620 -200 {lab=park_b}
N 1500 -200 1540 -200 {lab=vss}
N 1660 -200 1700 -200 {lab=vdd}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=park}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=park_b}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=vtp}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -400 -180 0 0 {name=p8 lab=vbt}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=vbs}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=vtn}
C {opin.sym} -400 -60 0 0 {name=p11 lab=vbp_replica}
C {opin.sym} -400 -20 0 0 {name=p12 lab=vbpc_replica}
C {opin.sym} -400 20 0 0 {name=p13 lab=vtp_replica}
C {opin.sym} -400 60 0 0 {name=p14 lab=vbn_replica}
C {opin.sym} -400 100 0 0 {name=p15 lab=vbnc_replica}
C {opin.sym} -400 140 0 0 {name=p16 lab=vbt_replica}
C {opin.sym} -400 180 0 0 {name=p17 lab=vbs_replica}
C {opin.sym} -400 220 0 0 {name=p18 lab=vtn_replica}
C {iopin.sym} -400 260 0 0 {name=p19 lab=gop}
C {iopin.sym} -400 300 0 0 {name=p20 lab=gon}
C {iopin.sym} -400 340 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 380 0 0 {name=p22 lab=vss}
C {lab_pin.sym} -40 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 -200 0 0 {name=MPN[1:3] W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPP[1:3] W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -340 0 0 {name=MPC[1:3] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -260 0 0 {name=l3 sig_type=std_logic lab=vbp,vbpc,vtp}
C {lab_pin.sym} 560 -140 0 1 {name=l4 sig_type=std_logic lab=vbp_replica,vbpc_replica,vtp_replica}
C {lab_pin.sym} 80 -200 0 0 {name=l5 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 240 -200 0 0 {name=l6 sig_type=std_logic lab=park}
C {lab_pin.sym} 400 -340 0 0 {name=l7 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 200 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -340 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MNN[1:5] W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MNP[1:5] W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MNC[1:5] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -260 0 0 {name=l11 sig_type=std_logic lab=vbn,vbnc,vbt,vbs,vtn}
C {lab_pin.sym} 1260 -140 0 1 {name=l12 sig_type=std_logic lab=vbn_replica,vbnc_replica,vbt_replica,vbs_replica,vtn_replica}
C {lab_pin.sym} 780 -200 0 0 {name=l13 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 940 -200 0 0 {name=l14 sig_type=std_logic lab=park}
C {lab_pin.sym} 1100 0 0 0 {name=l15 sig_type=std_logic lab=park}
C {lab_pin.sym} 900 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -200 0 0 {name=MJN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -200 0 0 {name=MJP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -260 0 0 {name=l19 sig_type=std_logic lab=gop}
C {lab_pin.sym} 1720 -140 0 1 {name=l20 sig_type=std_logic lab=gon}
C {lab_pin.sym} 1420 -200 0 0 {name=l21 sig_type=std_logic lab=park}
C {lab_pin.sym} 1580 -200 0 0 {name=l22 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 1540 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tune current mirrors} 40 180 0 0 0.35 0.35 {}
T {MP1A and MP1B (20/1) take I_tune from the DAC, I_tune/2 each.
A cell's tune copies M6 and M7 are 1.35 times as wide and return
0.675 I_tune. The copies of seven cells are most of the load on vtp,
and vtp must settle within two clock cycles at code 0, so the whole
mirror is short and narrow. RG closes the diode and filters the DAC
steps. MP2A and MP2B (50/1) send 2.5 I_tune into MN1 (200/5, nf 8),
2.5 units of the cell's R8 sink M8 (one unit is 80/5). At I_tune
alone MN1 could not settle vtn, which carries the M8 of seven cells,
in two cycles. MN1 and MN2 are 5 um long and wide, so the cell's sink
stays saturated at the low gate node of the highest codes.} 40 230 0 0 0.25 0.25 {}
T {V_GB replica} 560 180 0 0 0.35 0.35 {}
T {R8 (1/68.5) and the diode stack MD (ten 37.4/0.15) copy those of
a gm_cell at a quarter of its current, with A at vdd, and MN2
(20/5) sinks I_tune/4 as the cell's R8 sink does. vtune is the
test monitor of the switch gate drive, and the quarter scale
keeps its current and its gate load on vtn small.
RBL (0.35/700) bleeds about a microampere from vtune, which keeps
the diode stack conducting when MN2 turns on at start-up. Without
it the channel of MN2 forms by drawing charge from its floating
drain, and vtune is pushed to 2.0 V at tt (vdd 1.8 V).
Wire loads: the monitor line and R8 to the stack. The tune
lines are loaded in the level above.} 560 230 0 0 0.25 0.25 {}
T {Tune current into the vtn and vtp lines, and the V_GB replica} -260 -540 0 0 0.5 0.5 {}
N 40 -460 900 -460 {lab=vdd}
N 40 120 900 120 {lab=vss}
N 120 -460 120 -370 {lab=vdd}
N 340 -460 340 -370 {lab=vdd}
N 120 -370 120 -340 {}
N 340 -370 340 -340 {}
N 160 -340 300 -340 {lab=vtp}
N 230 -340 230 -300 {lab=vtp}
N 260 -400 260 -340 {lab=vtp}
N 260 -400 280 -400 {lab=vtp}
N 120 -310 120 -220 {lab=itune}
N 230 -240 230 -220 {lab=itune}
N 120 -220 230 -220 {lab=itune}
N 60 -220 120 -220 {lab=itune}
N 250 -270 270 -270 {}
N 340 -310 340 -10 {lab=vtn}
N 280 20 300 20 {lab=vtn}
N 280 -40 280 20 {lab=vtn}
N 280 -40 340 -40 {lab=vtn}
N 340 -100 420 -100 {lab=vtn}
N 340 50 340 120 {lab=vss}
N 340 20 340 50 {}
N 700 -460 700 -410 {lab=vdd}
N 660 -380 680 -380 {lab=vss}
N 700 -350 700 -320 {lab=r8}
N 700 -340 760 -340 {}
N 700 -270 700 -250 {lab=r8,d[1:9]}
N 700 -190 700 -170 {lab=d[1:9],vtune}
N 640 -220 660 -220 {lab=vtune}
N 700 -220 780 -220 {lab=vdd}
N 700 -100 700 -10 {lab=vtune}
N 700 -100 820 -100 {}
N 640 20 660 20 {lab=vtn}
N 700 20 700 50 {}
N 700 50 700 120 {lab=vss}
N 820 -100 880 -100 {lab=vtune}
N 880 -100 880 -20 {lab=vtune}
N 880 40 880 120 {lab=vss}
N 900 10 920 10 {lab=vss}
C {ipin.sym} -260 -380 0 0 {name=p1 lab=itune}
C {opin.sym} -260 -340 0 0 {name=p2 lab=vtn}
C {opin.sym} -260 -300 0 0 {name=p3 lab=vtp}
C {opin.sym} -260 -260 0 0 {name=p4 lab=vtune}
C {iopin.sym} -260 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -260 -180 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 -340 0 1 {name=MP1A,MP1B W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 230 -270 2 0 {name=RG W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 320 -340 0 0 {name=MP2A,MP2B W=50 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=MN1 W=200 L=5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 -380 0 0 {name=R8 W=1 L=68.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 680 -220 0 0 {name=MD[1:10] W=37.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 20 0 0 {name=MN2 W=20 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 10 2 0 {name=RBL W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {parax_cap.sym} 730 -90 0 0 {name=CW1 gnd=vss value=5f m=1 lvs_ignore=open}
C {parax_cap.sym} 760 -330 0 0 {name=CW2 gnd=vss value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 -460 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -400 0 1 {name=l3 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 60 -220 0 0 {name=l4 sig_type=std_logic lab=itune}
C {lab_pin.sym} 270 -270 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l6 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 660 -380 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -320 0 0 {name=l8 sig_type=std_logic lab=r8}
C {lab_pin.sym} 700 -270 0 0 {name=l9 sig_type=std_logic lab=r8,d[1:9]}
C {lab_pin.sym} 700 -170 0 0 {name=l10 sig_type=std_logic lab=d[1:9],vtune}
C {lab_pin.sym} 640 -220 0 0 {name=l11 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 780 -220 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l13 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 640 20 0 0 {name=l14 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 920 10 0 1 {name=l15 sig_type=std_logic lab=vss}

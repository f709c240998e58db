v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration reference ladder on vref} -400 -560 0 0 0.4 0.4 {}
T {Top segment, four units} -20 -110 0 0 0.2 0.2 {}
T {Centre taps, one unit each} 1260 -110 0 0 0.2 0.2 {}
T {Bottom segment, four units} -20 150 0 0 0.2 0.2 {}
T {Wire loads} 1260 150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vrp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vrn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vthp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vthn}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=top1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {unit, about 1 kOhm, wide for matching} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=top1}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=top2}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {unit} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R3 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=top2}
C {lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=top3}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {unit} 620 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R4 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l10 sig_type=std_logic lab=top3}
C {lab_pin.sym} 960 30 0 0 {name=l11 sig_type=std_logic lab=vthp}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R5 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vthp}
C {lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {unit, sets V_th minus V_r} 1260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R6 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l16 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1600 30 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {unit, half of V_r} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R7 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1920 30 0 0 {name=l20 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1900 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {unit, half of V_r} 1900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=R8 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l22 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 2240 30 0 0 {name=l23 sig_type=std_logic lab=vthn}
C {lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {unit, sets V_th minus V_r} 2220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R9 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l25 sig_type=std_logic lab=vthn}
C {lab_pin.sym} 0 290 0 0 {name=l26 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=vss}
T {unit} -20 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 260 0 0 {name=R10 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 230 0 0 {name=l28 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 320 290 0 0 {name=l29 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {unit} 300 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 260 0 0 {name=R11 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 230 0 0 {name=l31 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 640 290 0 0 {name=l32 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 620 260 0 0 {name=l33 sig_type=std_logic lab=vss}
T {unit} 620 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=R12 W=5.73 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 230 0 0 {name=l34 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 960 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {unit} 940 310 0 0 0.15 0.15 {}
C {capa.sym} 1280 260 0 0 {name=Cw_top1 m=1 value=2f}
C {lab_pin.sym} 1280 230 0 0 {name=l37 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1280 290 0 0 {name=l38 sig_type=std_logic lab=vss}
T {one unit pitch} 1260 310 0 0 0.15 0.15 {}
C {capa.sym} 1600 260 0 0 {name=Cw_top2 m=1 value=2f}
C {lab_pin.sym} 1600 230 0 0 {name=l39 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1600 290 0 0 {name=l40 sig_type=std_logic lab=vss}
T {one unit pitch} 1580 310 0 0 0.15 0.15 {}
C {capa.sym} 1920 260 0 0 {name=Cw_top3 m=1 value=2f}
C {lab_pin.sym} 1920 230 0 0 {name=l41 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1920 290 0 0 {name=l42 sig_type=std_logic lab=vss}
T {one unit pitch} 1900 310 0 0 0.15 0.15 {}
C {capa.sym} 2240 260 0 0 {name=Cw_bottom1 m=1 value=2f}
C {lab_pin.sym} 2240 230 0 0 {name=l43 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 2240 290 0 0 {name=l44 sig_type=std_logic lab=vss}
T {one unit pitch} 2220 310 0 0 0.15 0.15 {}
C {capa.sym} 0 520 0 0 {name=Cw_bottom2 m=1 value=2f}
C {lab_pin.sym} 0 490 0 0 {name=l45 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 0 550 0 0 {name=l46 sig_type=std_logic lab=vss}
T {one unit pitch} -20 570 0 0 0.15 0.15 {}
C {capa.sym} 320 520 0 0 {name=Cw_bottom3 m=1 value=2f}
C {lab_pin.sym} 320 490 0 0 {name=l47 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 320 550 0 0 {name=l48 sig_type=std_logic lab=vss}
T {one unit pitch} 300 570 0 0 0.15 0.15 {}

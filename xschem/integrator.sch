v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating capacitor with preload, flip, hold and input-swap switches} -400 -560 0 0 0.4 0.4 {}
T {Integrating capacitor, anti-parallel halves} -20 -110 0 0 0.2 0.2 {}
T {Preload to minus V_th while run is low} 620 -110 0 0 0.2 0.2 {}
T {Plates to the replica outputs until hold, crossed while flip is high
The hold switch sits next to the plate, so flip can toggle during hold without touching C_int.} 1900 -110 0 0 0.2 0.2 {}
T {Plates to the comparator in hold, comparator inputs at vcm otherwise} 1260 150 0 0 0.2 0.2 {}
T {Replica inputs at vcm until drive, then plus or minus V_r, swapped while flip is high} -20 410 0 0 0.2 0.2 {}
T {Wire loads} -20 670 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vcm}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vrp}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vrn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vthp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vthn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ginp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ginn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=gop}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=gon}
C {opin.sym} -400 -40 0 0 {name=p10 lab=cp}
C {opin.sym} -400 0 0 0 {name=p11 lab=cn}
C {ipin.sym} -400 40 0 0 {name=p12 lab=run}
C {ipin.sym} -400 80 0 0 {name=p13 lab=run_b}
C {ipin.sym} -400 120 0 0 {name=p14 lab=drive}
C {ipin.sym} -400 160 0 0 {name=p15 lab=drive_b}
C {ipin.sym} -400 200 0 0 {name=p16 lab=flip}
C {ipin.sym} -400 240 0 0 {name=p17 lab=flip_b}
C {ipin.sym} -400 280 0 0 {name=p18 lab=hold}
C {ipin.sym} -400 320 0 0 {name=p19 lab=hold_b}
C {iopin.sym} -400 360 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=64.43 L=64.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bot}
T {half of C_int, about 8.3 pF, scaled with the cells for noise and trimmed at typical} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C2 W=64.43 L=64.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=bot}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=top}
T {half of C_int, bottom plate on the other side} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MPT L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 660 30 0 0 {name=l7 sig_type=std_logic lab=vthn}
C {lab_pin.sym} 660 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {preload, 300 Ohm at slow with the 0.6 V tap} 620 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MPB L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=bot}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=vthp}
C {lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {preload, 300 Ohm at slow} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MDT L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=run}
C {lab_pin.sym} 1300 30 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {dummy, takes back the preload switch's charge} 1260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDB L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=run}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {dummy, takes back the preload switch's charge} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MHT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 1900 0 0 0 {name=l22 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1940 30 0 0 {name=l23 sig_type=std_logic lab=topsw}
C {lab_pin.sym} 1940 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {small: its junction is not on gop or gon} 1900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MHB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l25 sig_type=std_logic lab=bot}
C {lab_pin.sym} 2220 0 0 0 {name=l26 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2260 30 0 0 {name=l27 sig_type=std_logic lab=botsw}
C {lab_pin.sym} 2260 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {small: its junction is not on gop or gon} 2220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MFT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=topsw}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=flip_b}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=gop}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {small: part of the parasitic P} -20 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MFTX L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l33 sig_type=std_logic lab=topsw}
C {lab_pin.sym} 300 260 0 0 {name=l34 sig_type=std_logic lab=flip}
C {lab_pin.sym} 340 290 0 0 {name=l35 sig_type=std_logic lab=gon}
C {lab_pin.sym} 340 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {small: part of the parasitic P} 300 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MFB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l37 sig_type=std_logic lab=botsw}
C {lab_pin.sym} 620 260 0 0 {name=l38 sig_type=std_logic lab=flip_b}
C {lab_pin.sym} 660 290 0 0 {name=l39 sig_type=std_logic lab=gon}
C {lab_pin.sym} 660 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {small: part of the parasitic P} 620 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MFBX L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 sig_type=std_logic lab=botsw}
C {lab_pin.sym} 940 260 0 0 {name=l42 sig_type=std_logic lab=flip}
C {lab_pin.sym} 980 290 0 0 {name=l43 sig_type=std_logic lab=gop}
C {lab_pin.sym} 980 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {small: part of the parasitic P} 940 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MCT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 1260 260 0 0 {name=l46 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1300 290 0 0 {name=l47 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1300 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {hold, small charge on C_int} 1260 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MCB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1580 260 0 0 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 290 0 0 {name=l51 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1620 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {hold, small charge on C_int} 1580 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l53 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1900 260 0 0 {name=l54 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1940 290 0 0 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {comparator input reset} 1900 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 260 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2220 260 0 0 {name=l58 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2260 290 0 0 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2260 260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {comparator input reset} 2220 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MIP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 sig_type=std_logic lab=ginp}
C {lab_pin.sym} -20 520 0 0 {name=l62 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 20 550 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {idle at vcm} -20 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MIN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l65 sig_type=std_logic lab=ginn}
C {lab_pin.sym} 300 520 0 0 {name=l66 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 340 550 0 0 {name=l67 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {idle at vcm} 300 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MSP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l69 sig_type=std_logic lab=ginp}
C {lab_pin.sym} 620 520 0 0 {name=l70 sig_type=std_logic lab=drive}
C {lab_pin.sym} 660 550 0 0 {name=l71 sig_type=std_logic lab=gip}
C {lab_pin.sym} 660 520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {drive, low resistance keeps the input lag short} 620 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MSN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l73 sig_type=std_logic lab=ginn}
C {lab_pin.sym} 940 520 0 0 {name=l74 sig_type=std_logic lab=drive}
C {lab_pin.sym} 980 550 0 0 {name=l75 sig_type=std_logic lab=gin}
C {lab_pin.sym} 980 520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {drive, low resistance keeps the input lag short} 940 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MAP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l77 sig_type=std_logic lab=gip}
C {lab_pin.sym} 1260 520 0 0 {name=l78 sig_type=std_logic lab=flip_b}
C {lab_pin.sym} 1300 550 0 0 {name=l79 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1300 520 0 0 {name=l80 sig_type=std_logic lab=vss}
T {reference, straight} 1260 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MAN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l81 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1580 520 0 0 {name=l82 sig_type=std_logic lab=flip_b}
C {lab_pin.sym} 1620 550 0 0 {name=l83 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1620 520 0 0 {name=l84 sig_type=std_logic lab=vss}
T {reference, straight} 1580 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MXP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l85 sig_type=std_logic lab=gip}
C {lab_pin.sym} 1900 520 0 0 {name=l86 sig_type=std_logic lab=flip}
C {lab_pin.sym} 1940 550 0 0 {name=l87 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1940 520 0 0 {name=l88 sig_type=std_logic lab=vss}
T {reference, swapped} 1900 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 0 {name=MXN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l89 sig_type=std_logic lab=gin}
C {lab_pin.sym} 2220 520 0 0 {name=l90 sig_type=std_logic lab=flip}
C {lab_pin.sym} 2260 550 0 0 {name=l91 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 2260 520 0 0 {name=l92 sig_type=std_logic lab=vss}
T {reference, swapped} 2220 570 0 0 0.15 0.15 {}
C {capa.sym} 0 780 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 0 750 0 0 {name=l93 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 810 0 0 {name=l94 sig_type=std_logic lab=vss}
T {plate strap around half the array} -20 830 0 0 0.15 0.15 {}
C {capa.sym} 320 780 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 320 750 0 0 {name=l95 sig_type=std_logic lab=bot}
C {lab_pin.sym} 320 810 0 0 {name=l96 sig_type=std_logic lab=vss}
T {plate strap around half the array} 300 830 0 0 0.15 0.15 {}
C {capa.sym} 640 780 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 640 750 0 0 {name=l97 sig_type=std_logic lab=topsw}
C {lab_pin.sym} 640 810 0 0 {name=l98 sig_type=std_logic lab=vss}
T {between hold and flip switches} 620 830 0 0 0.15 0.15 {}
C {capa.sym} 960 780 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 960 750 0 0 {name=l99 sig_type=std_logic lab=botsw}
C {lab_pin.sym} 960 810 0 0 {name=l100 sig_type=std_logic lab=vss}
T {between hold and flip switches} 940 830 0 0 0.15 0.15 {}
C {capa.sym} 1280 780 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 1280 750 0 0 {name=l101 sig_type=std_logic lab=gip}
C {lab_pin.sym} 1280 810 0 0 {name=l102 sig_type=std_logic lab=vss}
T {reference select} 1260 830 0 0 0.15 0.15 {}
C {capa.sym} 1600 780 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 1600 750 0 0 {name=l103 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1600 810 0 0 {name=l104 sig_type=std_logic lab=vss}
T {reference select} 1580 830 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input StrongARM latch with NAND set-reset latch} -400 -560 0 0 0.4 0.4 {}
T {Tail and input pair} -20 -110 0 0 0.2 0.2 {}
T {Regenerative pair} 940 -110 0 0 0.2 0.2 {}
T {Reset to ground while latch is low} 2220 -110 0 0 0.2 0.2 {}
T {Output inverters
They keep the set-reset latch's state off oa and ob, which would otherwise bias the next decision.} 940 150 0 0 0.2 0.2 {}
T {Set-reset latch, ib low sets q} 2220 150 0 0 0.2 0.2 {}
T {Wire loads} 2220 410 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=latch}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=latch_b}
C {opin.sym} -400 -240 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail: weak, so the pair integrates longer before regeneration} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M1 L=0.18 W=2000 nf=100 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {input: area sets most of the offset} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M2 L=0.18 W=2000 nf=100 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {input: area sets most of the offset} 620 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3 L=0.15 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=oa}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ob}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, wide for offset} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4 L=0.15 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, wide for offset} 1260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, wide for offset} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M6 L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, wide for offset} 1900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2260 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output reset} 2220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MR2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {output reset} -20 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MR3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 340 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {clears the pair drains, no memory} 300 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MR4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 260 0 0 {name=l42 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 660 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {clears the pair drains, no memory} 620 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MIA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l45 sig_type=std_logic lab=ia}
C {lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=oa}
C {lab_pin.sym} 980 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {inverter} 940 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MIAP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l49 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1260 260 0 0 {name=l50 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1300 230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {inverter} 1260 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MIB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l53 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 260 0 0 {name=l54 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1620 290 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {inverter} 1580 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 260 0 0 {name=MIBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l57 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1900 260 0 0 {name=l58 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1940 230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 260 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {inverter} 1900 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 260 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 2220 260 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2260 230 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 260 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {NAND into q} 2220 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 490 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {NAND into q} -20 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 520 0 0 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 340 550 0 0 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {NAND into q} 300 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 520 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 550 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {NAND into q} 620 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 940 520 0 0 {name=l78 sig_type=std_logic lab=ia}
C {lab_pin.sym} 980 490 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {NAND into qb} 940 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 520 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 490 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {NAND into qb} 1260 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 520 0 0 {name=l86 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1620 550 0 0 {name=l87 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 520 0 0 {name=l88 sig_type=std_logic lab=vss}
T {NAND into qb} 1580 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1900 520 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1940 550 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l92 sig_type=std_logic lab=vss}
T {NAND into qb} 1900 570 0 0 0.15 0.15 {}
C {capa.sym} 2240 520 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 2240 490 0 0 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2240 550 0 0 {name=l94 sig_type=std_logic lab=vss}
T {source strap of the 2 mm pair} 2220 570 0 0 0.15 0.15 {}
C {capa.sym} 0 780 0 0 {name=CW2 m=1 value=6f}
C {lab_pin.sym} 0 750 0 0 {name=l95 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 810 0 0 {name=l96 sig_type=std_logic lab=vss}
T {drain strap} -20 830 0 0 0.15 0.15 {}
C {capa.sym} 320 780 0 0 {name=CW3 m=1 value=6f}
C {lab_pin.sym} 320 750 0 0 {name=l97 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 810 0 0 {name=l98 sig_type=std_logic lab=vss}
T {drain strap} 300 830 0 0 0.15 0.15 {}
C {capa.sym} 640 780 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 640 750 0 0 {name=l99 sig_type=std_logic lab=oa}
C {lab_pin.sym} 640 810 0 0 {name=l100 sig_type=std_logic lab=vss}
T {latch output} 620 830 0 0 0.15 0.15 {}
C {capa.sym} 960 780 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 960 750 0 0 {name=l101 sig_type=std_logic lab=ob}
C {lab_pin.sym} 960 810 0 0 {name=l102 sig_type=std_logic lab=vss}
T {latch output} 940 830 0 0 0.15 0.15 {}
C {capa.sym} 1280 780 0 0 {name=CW6 m=1 value=1f}
C {lab_pin.sym} 1280 750 0 0 {name=l103 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1280 810 0 0 {name=l104 sig_type=std_logic lab=vss}
T {local} 1260 830 0 0 0.15 0.15 {}
C {capa.sym} 1600 780 0 0 {name=CW7 m=1 value=1f}
C {lab_pin.sym} 1600 750 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1600 810 0 0 {name=l106 sig_type=std_logic lab=vss}
T {local} 1580 830 0 0 0.15 0.15 {}
C {capa.sym} 1920 780 0 0 {name=CW8 m=1 value=1f}
C {lab_pin.sym} 1920 750 0 0 {name=l107 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 810 0 0 {name=l108 sig_type=std_logic lab=vss}
T {local} 1900 830 0 0 0.15 0.15 {}
C {capa.sym} 2240 780 0 0 {name=CW9 m=1 value=1f}
C {lab_pin.sym} 2240 750 0 0 {name=l109 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2240 810 0 0 {name=l110 sig_type=std_logic lab=vss}
T {local} 2220 830 0 0 0.15 0.15 {}
C {capa.sym} 0 1040 0 0 {name=CW10 m=1 value=1f}
C {lab_pin.sym} 0 1010 0 0 {name=l111 sig_type=std_logic lab=s2}
C {lab_pin.sym} 0 1070 0 0 {name=l112 sig_type=std_logic lab=vss}
T {local} -20 1090 0 0 0.15 0.15 {}

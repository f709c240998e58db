v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Soft-switched PMOS transconductor with folded cascode and CMFB amplifier} -420 -1000 0 0 0.5 0.5 {}
T {Injection, tail and tune copies} -60 -920 0 0 0.35 0.35 {}
T {M3A/B and M4A/B (162/2, nf 4) inject 20 uA each into the pair sources. They are long for noise and matching, and the even finger count puts their drains on the
inner diffusions, because capacitance at the pair sources leads the phase at the low codes. M5A to M5D (162/2.8, nf 3) feed 13.5 uA each into the centre tap A.
The tail less the R8 current sets the drop that staggers the switches, so its mismatch moves every switch's drive at once, and in weak inversion only area helps:
the tail has twice the area of the 2 um injection units. 2.8 um with W = 162 carries the current of a 108/2 unit of vbp, and the tail keeps 0.1 V of saturation
margin at A at slow. More area would slow vbp at power-up. The tail comes in quarters so that the replica in bias_gen can take one.
M6 and M7 (27/1) return 0.675 I_tune each into the sources, 1.35 times the halves of tune_gen's input diode. Their mismatch hardly moves gm, and their gates
are most of the load on vtp, which must settle within two clock cycles at code 0, so they are short and narrow. The cell is 1.35 times the unit of tune_gen.} -60 -875 0 0 0.25 0.25 {}
T {Input pair} -60 1240 0 0 0.35 0.35 {}
T {Two 180/0.15 halves a side (360 um). They are short for
headroom at slow, and their width is set against the
folding node capacitance, which sets the cell delay, at
about 0.18 uA/um. Each n-well sits on its own source.} -60 1285 0 0 0.25 0.25 {}
T {Degeneration and soft switches} 560 1240 0 0 0.35 0.35 {}
T {Each string runs from A through taps t1 to t5 to its pair source,
in 2.85/10.5 segments and a short segment at the source. 2.85 and
5.73 um are widths the kit draws for res_high_po. RP1 and RN1
(5.73/5.46) are in series with the pair at every code, and the
contact head of a narrow segment mismatches most, so they are wide.
Switch k joins tkp to tkn through a stack of W/L 135 in all, for
the top of the tune range at fast_high_passives. MS1 to MS4 are
four 81/0.15 devices. MS5, five 101/0.15 devices, is the switch
that is partly on at the slow corner's codes and shunts most of
the string, so its threshold moves gm most. Its area is held to
about 1.5 times the others', because its gates and junctions sit
next to the pair sources and lead the phase at the low codes.
The wells sit on A.} 560 1285 0 0 0.25 0.25 {}
T {Tune diode} 1480 1240 0 0 0.35 0.35 {}
T {R8 (5.73/72.64) sets the slope of V_GB
against I_tune, so that no code step is
over 2.5% at slow. It is wide for its
contact head. MD is a stack of ten
202/0.15 devices, the switches' W/L of
135, with its wells on A. Its threshold
sets the drive of all five switches, so
it has nine times a switch stack's area.
It loads only G, not the taps, but a
longer stack settles too slowly at the
lowest codes. M8 (108/5, nf 4) sinks
1.35 I_tune, 1.35 times the unit of
tune_gen's MN1. Its W/L keeps it
saturated with G near 0.16 V at the
highest codes, where a shortfall would
move every node's common mode. More
area would match it better, but the
M8 of seven cells load vtn, which must
settle within two clock cycles.} 1480 1285 0 0 0.25 0.25 {}
T {Top sources} 1960 1240 0 0 0.35 0.35 {}
T {M15 and M16 are two 17.85/0.5 halves a side
(nf 5, 3.57 um fingers) with their gates on pt.
Their current is a ratio set in bias_gen: the
replica's top copy MQT is one of these halves,
and its gate comes from the diode MQL, another,
whose drain a cascode holds where the top
sources' drains sit. Without that cascode the
diode sat 0.8 V deeper into saturation and the
copy carried only 86% of its share, so the top
current was 49 uA a side at slow. Now it is
63 uA at slow and 67 uA at fast, 17 uA above the
46 uA peak of a cell on N1 or N3. At 0.5 um the
diode and the copy, which set all seven cells at
once, mismatch less than at 0.35 um. Longer
sources would load pt.
The cascodes M17 and M18 are two 27/0.5 halves
a side. Their wells sit on their own sources,
which takes the body effect off their gate
voltage and leaves the top sources 120 mV above
saturation at slow. The halves let the replica
in bias_gen use one.} 1960 1285 0 0 0.25 0.25 {}
T {Common-mode feedback} 2640 1240 0 0 0.35 0.35 {}
T {The triode stacks MC1 (gates on cmp) and MC2 (gates on cmn) run from vdd to cm, ten
2.5/0.15 devices each. They are stacked for area, as one short device would mismatch by
7 mV. MC3 (6/8) sinks one and a half times bias_gen's sense current from vbs, which tracks
the triode overdrive. The stacks drop 94 mV at slow, 186 at tt and 288 at fast, so a node
shift moves cm more than the amplifier's offsets do. At twice the current a stack under
mismatch saturates at slow, cm falls to vss and the node latches high.
The followers MF1 (cm) and MF2 (cmr) run at 1.25 uA on MF3 and MF4 (one 20/4 unit on
vbt) and shift both down to where an NMOS pair works. The sense nodes sit only about 0.1 V
under vdd at slow, so the followers (40/0.5, nf 2) and the pair MA and MB (20/0.5) are wide
and short, which keeps their gate-source voltage low in weak inversion. Wider still, they
load cm and fa and cost phase margin at slow. The pair's transconductance is set by RDEG
(0.35/87, about 85 kOhm) between the sources taa and tab of the two halves rather than by
its length. It comes to about 20 uS, so the loop's crossover stays at 5 to 8 MHz at fast and 9 to 14 MHz at slow. Each
half has its own tail, MTA and MTB (80/4, nf 4, four 20/4 units on vbt, 5 uA). The wide
units keep the tails' saturation voltage low, so that they stay 100 mV above saturation
at slow. The load mirror ML1 (diode on pd) and ML2 is 40/2. It is long for matching, because its mismatch is an input offset, and
wide so that pd sits at the top sources' gate voltage and the two drains see the same
voltage at balance, which keeps the systematic offset out.
The amplifier's output pt is a high-impedance node. A diode load there would pass the
whole top current through a one-finger mirror, whose mismatch would move the output common
mode. RL (0.35/60) ties pt to vbpt, the top-source reference from bias_gen, and holds the
loop gain at 10 kHz to 45 dB or more at every corner (5 mV per uA of imbalance at fast), so
that the three cells on node N1 do not fight over their own offsets. RZ (0.35/20) and CZ form the lag
network, with its zero near 1.3 MHz. CZ is the gate of MCZ (80/15, nf 4, about 6 pF),
whose drain, source and well are on vdd. A PMOS gate is used because it is about two and a
half times as dense as MIM.
CC1 and CC2, drawn at the outputs, are 19x19 MIM (0.72 pF) from each output to vss. They
are the common-mode load that, with RZ and MCZ, sets the crossover of each node's
common-mode loop, and the filter's trim counts them in its node capacitances.} 2640 1285 0 0 0.25 0.25 {}
T {Folded cascode} -60 1440 0 0 0.35 0.35 {}
T {Sinks M9 and M10 in two 135/2.5 halves (nf 5), half the area of
the first cut, because their gate-drain and junction capacitance
set most of the cell delay. They carry the top current too and
give most of the noise. At 2.5 um their transconductance and 1/f
noise are lower for the same drain capacitance, which pays for
the higher top current at fast. The cascodes M11 and M12 are two
64/0.75 halves (nf 2) a side. They are wide for a low saturation
voltage, which must fit between the 0.19 V folding node and the
0.3 V output trough at fast_high_passives. The halves let the
replica in bias_gen use one.} -60 1485 0 0 0.25 0.25 {}
T {Wire loads} -420 440 0 0 0.35 0.35 {}
T {Estimated from the routing we expect,
and drawn as parax_cap, which the LVS
netlist leaves out. Pair sources, g and
outputs 13 fF, A and the folding nodes
10 fF, up, un and cm 4 fF, pt 5 fF, cz
3 fF, and 2 fF on the string taps, r8
and the other CMFB nodes. The nodes
inside the stacks carry none. The bias
and tune lines are loaded in the level
above.} -420 485 0 0 0.25 0.25 {}
N -60 -400 3900 -400 {lab=vdd}
N -60 1180 3900 1180 {lab=vss}
N 20 -350 20 -320 {}
N 20 -400 20 -350 {lab=vdd}
N 180 -350 180 -320 {}
N 180 -400 180 -350 {lab=vdd}
N 700 -350 700 -320 {}
N 700 -400 700 -350 {lab=vdd}
N 1220 -350 1220 -320 {}
N 1220 -400 1220 -350 {lab=vdd}
N 1380 -350 1380 -320 {}
N 1380 -400 1380 -350 {lab=vdd}
N -40 -320 -20 -320 {lab=vbp}
N 120 -320 140 -320 {lab=vtp}
N 640 -320 660 -320 {lab=vbp}
N 1260 -320 1280 -320 {lab=vtp}
N 1420 -320 1440 -320 {lab=vbp}
N 20 -290 20 -240 {lab=sp}
N 20 -240 250 -240 {lab=sp}
N 180 -290 180 -240 {lab=sp}
N 250 -240 250 760 {lab=sp}
N 250 760 400 760 {lab=sp}
N 1380 -290 1380 -240 {lab=sn}
N 1150 -240 1380 -240 {lab=sn}
N 1220 -290 1220 -240 {lab=sn}
N 1150 -240 1150 760 {lab=sn}
N 1000 760 1150 760 {lab=sn}
N 700 -290 700 -200 {lab=a}
N 400 -200 1000 -200 {lab=a}
N 400 -200 400 -150 {}
N 400 -90 400 -40 {}
N 1000 -200 1000 -150 {}
N 1000 -90 1000 -40 {}
N 360 -120 380 -120 {lab=vss}
N 1020 -120 1040 -120 {lab=vss}
N 400 -40 400 10 {}
N 400 70 400 120 {}
N 1000 -40 1000 10 {}
N 1000 70 1000 120 {}
N 360 40 380 40 {lab=vss}
N 1020 40 1040 40 {lab=vss}
N 400 120 400 170 {}
N 400 230 400 280 {}
N 1000 120 1000 170 {}
N 1000 230 1000 280 {}
N 360 200 380 200 {lab=vss}
N 1020 200 1040 200 {lab=vss}
N 400 280 400 330 {}
N 400 390 400 440 {}
N 1000 280 1000 330 {}
N 1000 390 1000 440 {}
N 360 360 380 360 {lab=vss}
N 1020 360 1040 360 {lab=vss}
N 400 440 400 490 {}
N 400 550 400 600 {}
N 1000 440 1000 490 {}
N 1000 550 1000 600 {}
N 360 520 380 520 {lab=vss}
N 1020 520 1040 520 {lab=vss}
N 400 600 400 650 {}
N 400 710 400 760 {}
N 1000 600 1000 650 {}
N 1000 710 1000 760 {}
N 360 680 380 680 {lab=vss}
N 1020 680 1040 680 {lab=vss}
N 700 -90 700 -70 {lab=t1p,ms1[1:3]}
N 700 -40 780 -40 {lab=a}
N 640 -40 660 -40 {lab=g}
N 400 -40 460 -40 {}
N 940 -40 1000 -40 {}
N 700 70 700 90 {lab=t2p,ms2[1:3]}
N 700 120 780 120 {lab=a}
N 640 120 660 120 {lab=g}
N 400 120 460 120 {}
N 940 120 1000 120 {}
N 700 230 700 250 {lab=t3p,ms3[1:3]}
N 700 280 780 280 {lab=a}
N 640 280 660 280 {lab=g}
N 400 280 460 280 {}
N 940 280 1000 280 {}
N 700 390 700 410 {lab=t4p,ms4[1:3]}
N 700 440 780 440 {lab=a}
N 640 440 660 440 {lab=g}
N 400 440 460 440 {}
N 940 440 1000 440 {}
N 700 550 700 570 {lab=t5p,ms5[1:4]}
N 700 600 780 600 {lab=a}
N 640 600 660 600 {lab=g}
N 400 600 460 600 {}
N 940 600 1000 600 {}
N 400 760 400 810 {lab=sp}
N 1000 760 1000 810 {lab=sn}
N 400 810 400 840 {}
N 1000 810 1000 840 {}
N 330 840 360 840 {lab=inp}
N 1040 840 1070 840 {lab=inn}
N 1600 -250 1600 -230 {lab=a}
N 1560 -200 1580 -200 {lab=vss}
N 1600 -170 1600 -130 {lab=r8}
N 1600 -80 1600 -60 {lab=r8,md[1:9]}
N 1600 0 1600 20 {lab=md[1:9],g}
N 1540 -30 1560 -30 {lab=g}
N 1600 -30 1680 -30 {lab=a}
N 1600 80 1600 130 {lab=g}
N 1540 160 1560 160 {lab=vtn}
N 1600 160 1600 190 {}
N 1600 190 1600 1180 {lab=vss}
N 400 870 400 1010 {lab=fp}
N 1000 870 1000 1010 {lab=fn}
N 220 970 220 990 {lab=fp}
N 220 990 400 990 {lab=fp}
N 1180 970 1180 990 {lab=fn}
N 1000 990 1180 990 {lab=fn}
N 220 880 220 910 {lab=outn}
N 1180 880 1180 910 {lab=outp}
N 160 940 180 940 {lab=vbnc}
N 1220 940 1240 940 {lab=vbnc}
N 220 940 300 940 {lab=vss}
N 1100 940 1180 940 {lab=vss}
N 330 1040 360 1040 {lab=vbn}
N 1040 1040 1070 1040 {lab=vbn}
N 400 1040 400 1070 {}
N 400 1070 400 1180 {lab=vss}
N 1000 1040 1000 1070 {}
N 1000 1070 1000 1180 {lab=vss}
N 2000 -350 2000 -320 {}
N 2000 -400 2000 -350 {lab=vdd}
N 2400 -350 2400 -320 {}
N 2400 -400 2400 -350 {lab=vdd}
N 1940 -320 1960 -320 {lab=pt}
N 2440 -320 2460 -320 {lab=pt}
N 2000 -290 2000 -210 {lab=up}
N 2400 -290 2400 -210 {lab=un}
N 2000 -180 2080 -180 {lab=up}
N 2320 -180 2400 -180 {lab=un}
N 1940 -180 1960 -180 {lab=vbpc}
N 2440 -180 2460 -180 {lab=vbpc}
N 2000 -150 2000 30 {lab=outn}
N 2400 -150 2400 30 {lab=outp}
N 2400 90 2400 1180 {lab=vss}
N 2000 90 2000 1180 {lab=vss}
N 2620 -370 2620 -350 {lab=vdd,mc1[1:9]}
N 2980 -370 2980 -350 {lab=vdd,mc2[1:9]}
N 2620 -290 2620 -270 {lab=mc1[1:9],cm}
N 2980 -290 2980 -270 {lab=mc2[1:9],cm}
N 2560 -320 2580 -320 {lab=cmp}
N 3020 -320 3040 -320 {lab=cmn}
N 2620 -320 2680 -320 {lab=vdd}
N 2920 -320 2980 -320 {lab=vdd}
N 2740 1040 2760 1040 {lab=vbs}
N 2800 1040 2800 1070 {}
N 2800 1070 2800 1180 {lab=vss}
N 2800 400 2800 1010 {lab=cm}
N 2800 -200 2800 400 {lab=cm}
N 2800 400 3060 400 {lab=cm}
N 3100 -400 3100 370 {lab=vdd}
N 3800 -400 3800 370 {lab=vdd}
N 3100 400 3160 400 {lab=vss}
N 3740 400 3800 400 {lab=vss}
N 3840 400 3860 400 {lab=cmr}
N 3100 430 3100 1010 {lab=fa}
N 3800 430 3800 1010 {lab=fb}
N 3040 1040 3060 1040 {lab=vbt}
N 3840 1040 3860 1040 {lab=vbt}
N 3100 1040 3100 1070 {}
N 3100 1070 3100 1180 {lab=vss}
N 3800 1040 3800 1070 {}
N 3800 1070 3800 1180 {lab=vss}
N 3100 700 3260 700 {lab=fa}
N 3640 700 3800 700 {lab=fb}
N 3300 700 3360 700 {lab=vss}
N 3540 700 3600 700 {lab=vss}
N 3300 -350 3300 -320 {}
N 3300 -400 3300 -350 {lab=vdd}
N 3600 -350 3600 -320 {}
N 3600 -400 3600 -350 {lab=vdd}
N 3300 -290 3300 670 {lab=pt}
N 3600 -290 3600 670 {lab=pd}
N 3240 0 3300 0 {lab=pt}
N 3340 -320 3520 -320 {lab=pd}
N 3520 -320 3560 -320 {lab=pd}
N 3520 -320 3520 -260 {lab=pd}
N 3520 -260 3600 -260 {lab=pd}
N 3300 -160 3440 -160 {lab=pt}
N 3440 -240 3440 -220 {lab=vbpt}
N 3400 -190 3420 -190 {lab=vss}
N 3300 -60 3440 -60 {lab=pt}
N 3400 -30 3420 -30 {lab=vss}
N 3440 0 3440 80 {lab=cz}
N 3440 80 3460 80 {lab=cz}
N 3500 50 3500 80 {lab=vdd}
N 3500 80 3500 110 {lab=vdd}
N 3500 110 3500 140 {lab=vdd}
N 3360 40 3440 40 {lab=cz}
N 190 280 250 280 {}
N 1150 280 1250 280 {}
N 640 -250 700 -250 {}
N 1600 80 1700 80 {}
N 400 930 500 930 {}
N 900 930 1000 930 {}
N 2000 -250 2100 -250 {}
N 2300 -250 2400 -250 {}
N 2000 -90 2100 -90 {}
N 2300 -90 2400 -90 {}
N 2800 200 2860 200 {}
N 3240 120 3300 120 {}
N 3600 120 3660 120 {}
N 3040 560 3100 560 {}
N 3800 560 3860 560 {}
N 1600 -150 1660 -150 {}
N 3300 730 3300 1010 {lab=taa}
N 3600 730 3600 1010 {lab=tab}
N 3240 1040 3260 1040 {lab=vbt}
N 3640 1040 3660 1040 {lab=vbt}
N 3300 1040 3300 1070 {}
N 3300 1070 3300 1180 {lab=vss}
N 3600 1040 3600 1070 {}
N 3600 1070 3600 1180 {lab=vss}
N 3300 820 3450 820 {lab=taa}
N 3450 820 3450 850 {lab=taa}
N 3450 910 3450 940 {lab=tab}
N 3450 940 3600 940 {lab=tab}
N 3410 880 3430 880 {lab=vss}
N 3240 900 3300 900 {lab=taa}
N 3600 900 3660 900 {lab=tab}
C {ipin.sym} -420 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -420 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -420 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -420 -200 0 0 {name=p4 lab=outn}
C {ipin.sym} -420 -160 0 0 {name=p5 lab=cmp}
C {ipin.sym} -420 -120 0 0 {name=p6 lab=cmn}
C {ipin.sym} -420 -80 0 0 {name=p7 lab=vbp}
C {ipin.sym} -420 -40 0 0 {name=p8 lab=vbpt}
C {ipin.sym} -420 0 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -420 40 0 0 {name=p10 lab=vbn}
C {ipin.sym} -420 80 0 0 {name=p11 lab=vbnc}
C {ipin.sym} -420 120 0 0 {name=p12 lab=vbt}
C {ipin.sym} -420 160 0 0 {name=p13 lab=vbs}
C {ipin.sym} -420 200 0 0 {name=p14 lab=cmr}
C {ipin.sym} -420 240 0 0 {name=p15 lab=vtn}
C {ipin.sym} -420 280 0 0 {name=p16 lab=vtp}
C {iopin.sym} -420 320 0 0 {name=p17 lab=vdd}
C {iopin.sym} -420 360 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 840 0 0 {name=M1A,M1B W=180 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 840 0 1 {name=M2A,M2B W=180 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=M3A,M3B W=162 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 1 {name=M4A,M4B W=162 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -320 0 0 {name=M5A,M5B,M5C,M5D W=162 L=2.8 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -320 0 0 {name=M6 W=27 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -320 0 1 {name=M7 W=27 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -120 0 0 {name=RP6 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 40 0 0 {name=RP5 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RP4 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 360 0 0 {name=RP3 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 520 0 0 {name=RP2 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 680 0 0 {name=RP1 W=5.73 L=5.46 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 -120 0 1 {name=RN6 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 40 0 1 {name=RN5 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 1 {name=RN4 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 360 0 1 {name=RN3 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 520 0 1 {name=RN2 W=2.85 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 680 0 1 {name=RN1 W=5.73 L=5.46 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 680 -40 0 0 {name=MS1[1:4] W=81 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 120 0 0 {name=MS2[1:4] W=81 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 280 0 0 {name=MS3[1:4] W=81 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 440 0 0 {name=MS4[1:4] W=81 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MS5[1:5] W=101 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=R8 W=5.73 L=72.64 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -30 0 0 {name=MD[1:10] W=202 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 160 0 0 {name=M8 W=108 L=5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1040 0 0 {name=M9A,M9B W=135 L=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 1 {name=M10A,M10B W=135 L=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 940 0 0 {name=M11A,M11B W=64 L=0.75 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 940 0 1 {name=M12A,M12B W=64 L=0.75 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -320 0 0 {name=M15A,M15B W=17.85 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -320 0 1 {name=M16A,M16B W=17.85 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -180 0 0 {name=M17A,M17B W=27 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -180 0 1 {name=M18A,M18B W=27 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -320 0 0 {name=MC1[1:10] W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -320 0 1 {name=MC2[1:10] W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1040 0 0 {name=MC3 W=6 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 400 0 0 {name=MF1 W=40 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 400 0 1 {name=MF2 W=40 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1040 0 0 {name=MF3 W=20 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1040 0 1 {name=MF4 W=20 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3280 700 0 0 {name=MA W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 700 0 1 {name=MB W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -320 0 0 {name=ML1 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -320 0 1 {name=ML2 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3440 -190 0 0 {name=RL W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3440 -30 0 0 {name=RZ W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 3480 80 0 0 {name=MCZ W=80 L=15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 60 0 0 {name=CC1 W=19 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 60 0 0 {name=CC2 W=19 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {parax_cap.sym} 190 290 0 0 {name=CW_sp gnd=vss value=13f m=1 lvs_ignore=open}
C {parax_cap.sym} 1180 290 0 0 {name=CW_sn gnd=vss value=13f m=1 lvs_ignore=open}
C {parax_cap.sym} 640 -240 0 0 {name=CW_a gnd=vss value=10f m=1 lvs_ignore=open}
C {parax_cap.sym} 1630 90 0 0 {name=CW_g gnd=vss value=13f m=1 lvs_ignore=open}
C {parax_cap.sym} 430 940 0 0 {name=CW_fp gnd=vss value=10f m=1 lvs_ignore=open}
C {parax_cap.sym} 900 940 0 0 {name=CW_fn gnd=vss value=10f m=1 lvs_ignore=open}
C {parax_cap.sym} 2030 -240 0 0 {name=CW_up gnd=vss value=4f m=1 lvs_ignore=open}
C {parax_cap.sym} 2300 -240 0 0 {name=CW_un gnd=vss value=4f m=1 lvs_ignore=open}
C {parax_cap.sym} 2300 -80 0 0 {name=CW_outp gnd=vss value=13f m=1 lvs_ignore=open}
C {parax_cap.sym} 2030 -80 0 0 {name=CW_outn gnd=vss value=13f m=1 lvs_ignore=open}
C {parax_cap.sym} 2860 210 0 0 {name=CW_cm gnd=vss value=4f m=1 lvs_ignore=open}
C {parax_cap.sym} 3240 130 0 0 {name=CW_pt gnd=vss value=5f m=1 lvs_ignore=open}
C {parax_cap.sym} 3040 570 0 0 {name=CW_fa gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 3830 570 0 0 {name=CW_fb gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 3630 130 0 0 {name=CW_pd gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 3390 50 0 0 {name=CW_cz gnd=vss value=3f m=1 lvs_ignore=open}
C {parax_cap.sym} 430 -30 0 0 {name=CW_t1p gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 430 130 0 0 {name=CW_t2p gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 430 290 0 0 {name=CW_t3p gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 430 450 0 0 {name=CW_t4p gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 430 610 0 0 {name=CW_t5p gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 940 -30 0 0 {name=CW_t1n gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 940 130 0 0 {name=CW_t2n gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 940 290 0 0 {name=CW_t3n gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 940 450 0 0 {name=CW_t4n gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 940 610 0 0 {name=CW_t5n gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 1660 -140 0 0 {name=CW_r8 gnd=vss value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} -60 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1180 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -320 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -320 0 0 {name=l4 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 640 -320 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -320 0 1 {name=l6 sig_type=std_logic lab=vtp}
C {lab_pin.sym} 1440 -320 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 40 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 360 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 520 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 520 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 680 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 680 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -90 0 0 {name=l20 sig_type=std_logic lab=t1p,ms1[1:3]}
C {lab_pin.sym} 700 -10 0 0 {name=l21 sig_type=std_logic lab=ms1[1:3],t1n}
C {lab_pin.sym} 780 -40 0 1 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 -40 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 460 -40 0 1 {name=l24 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 940 -40 0 0 {name=l25 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 700 70 0 0 {name=l26 sig_type=std_logic lab=t2p,ms2[1:3]}
C {lab_pin.sym} 700 150 0 0 {name=l27 sig_type=std_logic lab=ms2[1:3],t2n}
C {lab_pin.sym} 780 120 0 1 {name=l28 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 120 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 460 120 0 1 {name=l30 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 940 120 0 0 {name=l31 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 700 230 0 0 {name=l32 sig_type=std_logic lab=t3p,ms3[1:3]}
C {lab_pin.sym} 700 310 0 0 {name=l33 sig_type=std_logic lab=ms3[1:3],t3n}
C {lab_pin.sym} 780 280 0 1 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 280 0 0 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} 460 280 0 1 {name=l36 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 940 280 0 0 {name=l37 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 700 390 0 0 {name=l38 sig_type=std_logic lab=t4p,ms4[1:3]}
C {lab_pin.sym} 700 470 0 0 {name=l39 sig_type=std_logic lab=ms4[1:3],t4n}
C {lab_pin.sym} 780 440 0 1 {name=l40 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 440 0 0 {name=l41 sig_type=std_logic lab=g}
C {lab_pin.sym} 460 440 0 1 {name=l42 sig_type=std_logic lab=t4p}
C {lab_pin.sym} 940 440 0 0 {name=l43 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 700 550 0 0 {name=l44 sig_type=std_logic lab=t5p,ms5[1:4]}
C {lab_pin.sym} 700 630 0 0 {name=l45 sig_type=std_logic lab=ms5[1:4],t5n}
C {lab_pin.sym} 780 600 0 1 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 600 0 0 {name=l47 sig_type=std_logic lab=g}
C {lab_pin.sym} 460 600 0 1 {name=l48 sig_type=std_logic lab=t5p}
C {lab_pin.sym} 940 600 0 0 {name=l49 sig_type=std_logic lab=t5n}
C {lab_pin.sym} 330 840 0 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1070 840 0 1 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1600 -250 0 0 {name=l52 sig_type=std_logic lab=a}
C {lab_pin.sym} 1560 -200 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -130 0 0 {name=l54 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1600 -80 0 0 {name=l55 sig_type=std_logic lab=r8,md[1:9]}
C {lab_pin.sym} 1600 20 0 0 {name=l56 sig_type=std_logic lab=md[1:9],g}
C {lab_pin.sym} 1540 -30 0 0 {name=l57 sig_type=std_logic lab=g}
C {lab_pin.sym} 1680 -30 0 1 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 1540 160 0 0 {name=l59 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 220 880 0 0 {name=l60 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 880 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 160 940 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1240 940 0 1 {name=l63 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 300 940 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 940 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 1040 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1070 1040 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 -320 0 0 {name=l68 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2460 -320 0 1 {name=l69 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2080 -180 0 1 {name=l70 sig_type=std_logic lab=up}
C {lab_pin.sym} 2320 -180 0 0 {name=l71 sig_type=std_logic lab=un}
C {lab_pin.sym} 1940 -180 0 0 {name=l72 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2460 -180 0 1 {name=l73 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2620 -370 0 0 {name=l74 sig_type=std_logic lab=vdd,mc1[1:9]}
C {lab_pin.sym} 2980 -370 0 1 {name=l75 sig_type=std_logic lab=vdd,mc2[1:9]}
C {lab_pin.sym} 2620 -270 0 0 {name=l76 sig_type=std_logic lab=mc1[1:9],cm}
C {lab_pin.sym} 2980 -270 0 1 {name=l77 sig_type=std_logic lab=mc2[1:9],cm}
C {lab_pin.sym} 2560 -320 0 0 {name=l78 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 3040 -320 0 1 {name=l79 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 2680 -320 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -320 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1040 0 0 {name=l82 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 2800 -200 0 1 {name=l83 sig_type=std_logic lab=cm}
C {lab_pin.sym} 3160 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 400 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 400 0 1 {name=l86 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 3040 1040 0 0 {name=l87 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3860 1040 0 1 {name=l88 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3360 700 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 700 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 0 0 0 {name=l92 sig_type=std_logic lab=pt}
C {lab_pin.sym} 190 280 0 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1250 280 0 1 {name=l94 sig_type=std_logic lab=sn}
C {lab_pin.sym} 640 -250 0 0 {name=l95 sig_type=std_logic lab=a}
C {lab_pin.sym} 1700 80 0 1 {name=l96 sig_type=std_logic lab=g}
C {lab_pin.sym} 500 930 0 1 {name=l97 sig_type=std_logic lab=fp}
C {lab_pin.sym} 900 930 0 0 {name=l98 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2100 -250 0 1 {name=l99 sig_type=std_logic lab=up}
C {lab_pin.sym} 2300 -250 0 0 {name=l100 sig_type=std_logic lab=un}
C {lab_pin.sym} 2100 -90 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2300 -90 0 0 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3660 120 0 1 {name=l103 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3040 560 0 0 {name=l104 sig_type=std_logic lab=fa}
C {lab_pin.sym} 3860 560 0 1 {name=l105 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3440 -240 0 0 {name=l107 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 3400 -190 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 -30 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 140 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3360 40 0 0 {name=l111 sig_type=std_logic lab=cz}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1040 0 0 {name=MTA W=80 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1040 0 1 {name=MTB W=80 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3450 880 0 0 {name=RDEG W=0.35 L=87 model=res_high_po spiceprefix=X mult=1}
C {parax_cap.sym} 3270 910 0 0 {name=CW_taa gnd=vss value=2f m=1 lvs_ignore=open}
C {parax_cap.sym} 3630 910 0 0 {name=CW_tab gnd=vss value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3240 1040 0 0 {name=l91 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3660 1040 0 1 {name=l106 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3410 880 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 900 0 0 {name=l113 sig_type=std_logic lab=taa}
C {lab_pin.sym} 3660 900 0 1 {name=l114 sig_type=std_logic lab=tab}

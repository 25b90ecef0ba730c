v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser.sch  1:4 deserialiser for data and auxiliary bits} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=a}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=ci}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=cib}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=cq}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=cqb}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=ck3g}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=ck1g5}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=sel[1:0]}
C {opin.sym} -200 -30 0 0 {name=p10 lab=word[3:0]}
C {opin.sym} -200 0 0 0 {name=p11 lab=err[3:0]}
C {iopin.sym} -200 30 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 60 0 0 {name=p13 lab=vss}
T {clocks named as seen by the path: ci samples its own data, so the odd path gets IB on ci and QB on cq} -200 120 0 0 0.2 0.2 {}
T {auxiliary clock: sel 0 ci, 1 cq, 2 cib, 3 cqb} 0 240 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 300 0 0 {name=N1 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=sel[0]}
C {lab_pin.sym} 20 270 0 1 {name=l2 lab=s0b}
C {lab_pin.sym} 20 300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 400 0 0 {name=N2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 400 0 0 {name=l5 lab=sel[0]}
C {lab_pin.sym} 20 370 0 1 {name=l6 lab=s0b}
C {lab_pin.sym} 20 400 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 200 300 0 0 {name=N3 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 180 300 0 0 {name=l9 lab=sel[1]}
C {lab_pin.sym} 220 270 0 1 {name=l10 lab=s1b}
C {lab_pin.sym} 220 300 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 400 0 0 {name=N4 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 180 400 0 0 {name=l13 lab=sel[1]}
C {lab_pin.sym} 220 370 0 1 {name=l14 lab=s1b}
C {lab_pin.sym} 220 400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 400 300 0 0 {name=N5 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=s0b}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=mlo}
C {lab_pin.sym} 420 300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=l20 lab=ci}
T {2 fins each switch} 460 340 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 400 0 0 {name=N6 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 380 400 0 0 {name=l21 lab=sel[0]}
C {lab_pin.sym} 420 370 0 1 {name=l22 lab=mlo}
C {lab_pin.sym} 420 400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l24 lab=ci}
C {asap7/nfet.sym} 600 300 0 0 {name=N7 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 580 300 0 0 {name=l25 lab=sel[0]}
C {lab_pin.sym} 620 270 0 1 {name=l26 lab=mlo}
C {lab_pin.sym} 620 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=l28 lab=cq}
C {asap7/pfet.sym} 600 400 0 0 {name=N8 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 580 400 0 0 {name=l29 lab=s0b}
C {lab_pin.sym} 620 370 0 1 {name=l30 lab=mlo}
C {lab_pin.sym} 620 400 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l32 lab=cq}
C {asap7/nfet.sym} 800 300 0 0 {name=N9 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=s0b}
C {lab_pin.sym} 820 270 0 1 {name=l34 lab=mhi}
C {lab_pin.sym} 820 300 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l36 lab=cib}
C {asap7/pfet.sym} 800 400 0 0 {name=N10 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 780 400 0 0 {name=l37 lab=sel[0]}
C {lab_pin.sym} 820 370 0 1 {name=l38 lab=mhi}
C {lab_pin.sym} 820 400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l40 lab=cib}
C {asap7/nfet.sym} 1000 300 0 0 {name=N11 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 980 300 0 0 {name=l41 lab=sel[0]}
C {lab_pin.sym} 1020 270 0 1 {name=l42 lab=mhi}
C {lab_pin.sym} 1020 300 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 330 0 1 {name=l44 lab=cqb}
C {asap7/pfet.sym} 1000 400 0 0 {name=N12 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 980 400 0 0 {name=l45 lab=s0b}
C {lab_pin.sym} 1020 370 0 1 {name=l46 lab=mhi}
C {lab_pin.sym} 1020 400 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l48 lab=cqb}
C {asap7/nfet.sym} 1200 300 0 0 {name=N13 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=s1b}
C {lab_pin.sym} 1220 270 0 1 {name=l50 lab=mck}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l52 lab=mlo}
C {asap7/pfet.sym} 1200 400 0 0 {name=N14 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1180 400 0 0 {name=l53 lab=sel[1]}
C {lab_pin.sym} 1220 370 0 1 {name=l54 lab=mck}
C {lab_pin.sym} 1220 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l56 lab=mlo}
C {asap7/nfet.sym} 1400 300 0 0 {name=N15 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1380 300 0 0 {name=l57 lab=sel[1]}
C {lab_pin.sym} 1420 270 0 1 {name=l58 lab=mck}
C {lab_pin.sym} 1420 300 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=l60 lab=mhi}
C {asap7/pfet.sym} 1400 400 0 0 {name=N16 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1380 400 0 0 {name=l61 lab=s1b}
C {lab_pin.sym} 1420 370 0 1 {name=l62 lab=mck}
C {lab_pin.sym} 1420 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l64 lab=mhi}
C {asap7/pfet.sym} 1600 300 0 0 {name=N17 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1580 300 0 0 {name=l65 lab=mck}
C {lab_pin.sym} 1620 270 0 1 {name=l66 lab=ckab}
C {lab_pin.sym} 1620 300 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1600 400 0 0 {name=N18 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1580 400 0 0 {name=l69 lab=mck}
C {lab_pin.sym} 1620 370 0 1 {name=l70 lab=ckab}
C {lab_pin.sym} 1620 400 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 430 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 1800 300 0 0 {name=N19 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1780 300 0 0 {name=l73 lab=ckab}
C {lab_pin.sym} 1820 270 0 1 {name=l74 lab=cka}
C {lab_pin.sym} 1820 300 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 330 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1800 400 0 0 {name=N20 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1780 400 0 0 {name=l77 lab=ckab}
C {lab_pin.sym} 1820 370 0 1 {name=l78 lab=cka}
C {lab_pin.sym} 1820 400 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 430 0 1 {name=l80 lab=vss}
T {data: ci, cib, then cq hands over to the divided clocks of either path} 0 620 0 0 0.25 0.25 {}
C {deser_dff.sym} 0 700 0 0 {name=xd1}
C {lab_pin.sym} -80 680 0 0 {name=l81 lab=d}
C {lab_pin.sym} -80 720 0 0 {name=l82 lab=ci}
C {lab_pin.sym} 80 680 0 1 {name=l83 lab=dq1}
C {lab_pin.sym} 0 640 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 0 760 0 0 {name=l85 lab=vss}
C {deser_dff.sym} 250 700 0 0 {name=xd2}
C {lab_pin.sym} 170 680 0 0 {name=l86 lab=dq1}
C {lab_pin.sym} 170 720 0 0 {name=l87 lab=cib}
C {lab_pin.sym} 330 680 0 1 {name=l88 lab=dq2}
C {lab_pin.sym} 250 640 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 250 760 0 0 {name=l90 lab=vss}
C {deser_dff.sym} 500 700 0 0 {name=xd3}
C {lab_pin.sym} 420 680 0 0 {name=l91 lab=dq2}
C {lab_pin.sym} 420 720 0 0 {name=l92 lab=cq}
C {lab_pin.sym} 580 680 0 1 {name=l93 lab=dq3}
C {lab_pin.sym} 500 640 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 500 760 0 0 {name=l95 lab=vss}
C {asap7/pfet.sym} 750 660 0 0 {name=N21 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 730 660 0 0 {name=l96 lab=dq3}
C {lab_pin.sym} 770 630 0 1 {name=l97 lab=dx}
C {lab_pin.sym} 770 660 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 770 690 0 1 {name=l99 lab=vdd}
C {asap7/nfet.sym} 750 760 0 0 {name=N22 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 730 760 0 0 {name=l100 lab=dq3}
C {lab_pin.sym} 770 730 0 1 {name=l101 lab=dx}
C {lab_pin.sym} 770 760 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 770 790 0 1 {name=l103 lab=vss}
C {asap7/pfet.sym} 950 660 0 0 {name=N23 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 930 660 0 0 {name=l104 lab=dx}
C {lab_pin.sym} 970 630 0 1 {name=l105 lab=xd}
C {lab_pin.sym} 970 660 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 970 690 0 1 {name=l107 lab=vdd}
C {asap7/nfet.sym} 950 760 0 0 {name=N24 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 930 760 0 0 {name=l108 lab=dx}
C {lab_pin.sym} 970 730 0 1 {name=l109 lab=xd}
C {lab_pin.sym} 970 760 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 970 790 0 1 {name=l111 lab=vss}
T {auxiliary: sel clock, cq for sel 2 and 3 only, then cqb and cq} 0 920 0 0 0.25 0.25 {}
C {deser_dff.sym} 0 1000 0 0 {name=xe}
C {lab_pin.sym} -80 980 0 0 {name=l112 lab=a}
C {lab_pin.sym} -80 1020 0 0 {name=l113 lab=cka}
C {lab_pin.sym} 80 980 0 1 {name=l114 lab=ae}
C {lab_pin.sym} 0 940 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 0 1060 0 0 {name=l116 lab=vss}
C {deser_dff.sym} 250 1000 0 0 {name=xf1}
C {lab_pin.sym} 170 980 0 0 {name=l117 lab=ae}
C {lab_pin.sym} 170 1020 0 0 {name=l118 lab=cq}
C {lab_pin.sym} 330 980 0 1 {name=l119 lab=af1}
C {lab_pin.sym} 250 940 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 250 1060 0 0 {name=l121 lab=vss}
C {asap7/nfet.sym} 450 960 0 0 {name=N25 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 430 960 0 0 {name=l122 lab=s1b}
C {lab_pin.sym} 470 930 0 1 {name=l123 lab=am}
C {lab_pin.sym} 470 960 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 470 990 0 1 {name=l125 lab=ae}
C {asap7/pfet.sym} 450 1060 0 0 {name=N26 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 430 1060 0 0 {name=l126 lab=sel[1]}
C {lab_pin.sym} 470 1030 0 1 {name=l127 lab=am}
C {lab_pin.sym} 470 1060 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 470 1090 0 1 {name=l129 lab=ae}
C {asap7/nfet.sym} 650 960 0 0 {name=N27 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 630 960 0 0 {name=l130 lab=sel[1]}
C {lab_pin.sym} 670 930 0 1 {name=l131 lab=am}
C {lab_pin.sym} 670 960 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 670 990 0 1 {name=l133 lab=af1}
C {asap7/pfet.sym} 650 1060 0 0 {name=N28 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 630 1060 0 0 {name=l134 lab=s1b}
C {lab_pin.sym} 670 1030 0 1 {name=l135 lab=am}
C {lab_pin.sym} 670 1060 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 670 1090 0 1 {name=l137 lab=af1}
C {deser_dff.sym} 850 1000 0 0 {name=xf2}
C {lab_pin.sym} 770 980 0 0 {name=l138 lab=am}
C {lab_pin.sym} 770 1020 0 0 {name=l139 lab=cqb}
C {lab_pin.sym} 930 980 0 1 {name=l140 lab=af2}
C {lab_pin.sym} 850 940 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 850 1060 0 0 {name=l142 lab=vss}
C {deser_dff.sym} 1100 1000 0 0 {name=xf3}
C {lab_pin.sym} 1020 980 0 0 {name=l143 lab=af2}
C {lab_pin.sym} 1020 1020 0 0 {name=l144 lab=cq}
C {lab_pin.sym} 1180 980 0 1 {name=l145 lab=af3}
C {lab_pin.sym} 1100 940 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1100 1060 0 0 {name=l147 lab=vss}
C {asap7/pfet.sym} 1350 960 0 0 {name=N29 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1330 960 0 0 {name=l148 lab=af3}
C {lab_pin.sym} 1370 930 0 1 {name=l149 lab=ax}
C {lab_pin.sym} 1370 960 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1370 990 0 1 {name=l151 lab=vdd}
C {asap7/nfet.sym} 1350 1060 0 0 {name=N30 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1330 1060 0 0 {name=l152 lab=af3}
C {lab_pin.sym} 1370 1030 0 1 {name=l153 lab=ax}
C {lab_pin.sym} 1370 1060 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1370 1090 0 1 {name=l155 lab=vss}
C {asap7/pfet.sym} 1550 960 0 0 {name=N31 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1530 960 0 0 {name=l156 lab=ax}
C {lab_pin.sym} 1570 930 0 1 {name=l157 lab=xa}
C {lab_pin.sym} 1570 960 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1570 990 0 1 {name=l159 lab=vdd}
C {asap7/nfet.sym} 1550 1060 0 0 {name=N32 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1530 1060 0 0 {name=l160 lab=ax}
C {lab_pin.sym} 1570 1030 0 1 {name=l161 lab=xa}
C {lab_pin.sym} 1570 1060 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1570 1090 0 1 {name=l163 lab=vss}
T {1:4 on the divided clocks, outputs change on the falling edge of ck1g5} 0 1320 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 1360 0 0 {name=N33 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} -20 1360 0 0 {name=l164 lab=ck1g5}
C {lab_pin.sym} 20 1330 0 1 {name=l165 lab=ck1g5b}
C {lab_pin.sym} 20 1360 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 20 1390 0 1 {name=l167 lab=vdd}
T {6 fins: eight clock inputs in a few ps} 60 1400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1460 0 0 {name=N34 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} -20 1460 0 0 {name=l168 lab=ck1g5}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=ck1g5b}
C {lab_pin.sym} 20 1460 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 20 1490 0 1 {name=l171 lab=vss}
T {ck1g5b is kept within a few ps of ck1g5 because the newest bit goes straight to its output stage} 250 1360 0 0 0.2 0.2 {}
C {deser_dff.sym} 0 1650 0 0 {name=xwa2}
C {lab_pin.sym} -80 1630 0 0 {name=l172 lab=xd}
C {lab_pin.sym} -80 1670 0 0 {name=l173 lab=ck3g}
C {lab_pin.sym} 80 1630 0 1 {name=l174 lab=ws2}
C {lab_pin.sym} 0 1590 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 0 1710 0 0 {name=l176 lab=vss}
C {deser_dff.sym} 250 1650 0 0 {name=xwa1}
C {lab_pin.sym} 170 1630 0 0 {name=l177 lab=xd}
C {lab_pin.sym} 170 1670 0 0 {name=l178 lab=ck1g5}
C {lab_pin.sym} 330 1630 0 1 {name=l179 lab=ws1}
C {lab_pin.sym} 250 1590 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 250 1710 0 0 {name=l181 lab=vss}
C {deser_dff.sym} 500 1650 0 0 {name=xwa0}
C {lab_pin.sym} 420 1630 0 0 {name=l182 lab=ws2}
C {lab_pin.sym} 420 1670 0 0 {name=l183 lab=ck1g5}
C {lab_pin.sym} 580 1630 0 1 {name=l184 lab=ws0}
C {lab_pin.sym} 500 1590 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 500 1710 0 0 {name=l186 lab=vss}
C {deser_dff.sym} 750 1650 0 0 {name=xwo3}
C {lab_pin.sym} 670 1630 0 0 {name=l187 lab=xd}
C {lab_pin.sym} 670 1670 0 0 {name=l188 lab=ck1g5b}
C {lab_pin.sym} 830 1630 0 1 {name=l189 lab=word[3]}
C {lab_pin.sym} 750 1590 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 750 1710 0 0 {name=l191 lab=vss}
C {deser_dff.sym} 1000 1650 0 0 {name=xwo2}
C {lab_pin.sym} 920 1630 0 0 {name=l192 lab=ws2}
C {lab_pin.sym} 920 1670 0 0 {name=l193 lab=ck1g5b}
C {lab_pin.sym} 1080 1630 0 1 {name=l194 lab=word[2]}
C {lab_pin.sym} 1000 1590 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1000 1710 0 0 {name=l196 lab=vss}
C {deser_dff.sym} 1250 1650 0 0 {name=xwo1}
C {lab_pin.sym} 1170 1630 0 0 {name=l197 lab=ws1}
C {lab_pin.sym} 1170 1670 0 0 {name=l198 lab=ck1g5b}
C {lab_pin.sym} 1330 1630 0 1 {name=l199 lab=word[1]}
C {lab_pin.sym} 1250 1590 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1250 1710 0 0 {name=l201 lab=vss}
C {deser_dff.sym} 1500 1650 0 0 {name=xwo0}
C {lab_pin.sym} 1420 1630 0 0 {name=l202 lab=ws0}
C {lab_pin.sym} 1420 1670 0 0 {name=l203 lab=ck1g5b}
C {lab_pin.sym} 1580 1630 0 1 {name=l204 lab=word[0]}
C {lab_pin.sym} 1500 1590 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1500 1710 0 0 {name=l206 lab=vss}
C {deser_dff.sym} 0 1900 0 0 {name=xea2}
C {lab_pin.sym} -80 1880 0 0 {name=l207 lab=xa}
C {lab_pin.sym} -80 1920 0 0 {name=l208 lab=ck3g}
C {lab_pin.sym} 80 1880 0 1 {name=l209 lab=es2}
C {lab_pin.sym} 0 1840 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 0 1960 0 0 {name=l211 lab=vss}
C {deser_dff.sym} 250 1900 0 0 {name=xea1}
C {lab_pin.sym} 170 1880 0 0 {name=l212 lab=xa}
C {lab_pin.sym} 170 1920 0 0 {name=l213 lab=ck1g5}
C {lab_pin.sym} 330 1880 0 1 {name=l214 lab=es1}
C {lab_pin.sym} 250 1840 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 250 1960 0 0 {name=l216 lab=vss}
C {deser_dff.sym} 500 1900 0 0 {name=xea0}
C {lab_pin.sym} 420 1880 0 0 {name=l217 lab=es2}
C {lab_pin.sym} 420 1920 0 0 {name=l218 lab=ck1g5}
C {lab_pin.sym} 580 1880 0 1 {name=l219 lab=es0}
C {lab_pin.sym} 500 1840 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 500 1960 0 0 {name=l221 lab=vss}
C {deser_dff.sym} 750 1900 0 0 {name=xeo3}
C {lab_pin.sym} 670 1880 0 0 {name=l222 lab=xa}
C {lab_pin.sym} 670 1920 0 0 {name=l223 lab=ck1g5b}
C {lab_pin.sym} 830 1880 0 1 {name=l224 lab=err[3]}
C {lab_pin.sym} 750 1840 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 750 1960 0 0 {name=l226 lab=vss}
C {deser_dff.sym} 1000 1900 0 0 {name=xeo2}
C {lab_pin.sym} 920 1880 0 0 {name=l227 lab=es2}
C {lab_pin.sym} 920 1920 0 0 {name=l228 lab=ck1g5b}
C {lab_pin.sym} 1080 1880 0 1 {name=l229 lab=err[2]}
C {lab_pin.sym} 1000 1840 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1000 1960 0 0 {name=l231 lab=vss}
C {deser_dff.sym} 1250 1900 0 0 {name=xeo1}
C {lab_pin.sym} 1170 1880 0 0 {name=l232 lab=es1}
C {lab_pin.sym} 1170 1920 0 0 {name=l233 lab=ck1g5b}
C {lab_pin.sym} 1330 1880 0 1 {name=l234 lab=err[1]}
C {lab_pin.sym} 1250 1840 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1250 1960 0 0 {name=l236 lab=vss}
C {deser_dff.sym} 1500 1900 0 0 {name=xeo0}
C {lab_pin.sym} 1420 1880 0 0 {name=l237 lab=es0}
C {lab_pin.sym} 1420 1920 0 0 {name=l238 lab=ck1g5b}
C {lab_pin.sym} 1580 1880 0 1 {name=l239 lab=err[0]}
C {lab_pin.sym} 1500 1840 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1500 1960 0 0 {name=l241 lab=vss}

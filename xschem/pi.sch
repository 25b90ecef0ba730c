v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi.sch  current-mode phase interpolator, 64 codes a turn} -200 -400 0 0 0.4 0.4 {}
T {quadrant q interpolates I to Q, Q to IB, IB to QB, QB to I with weights 16-k and k} -200 -360 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ci}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=cib}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=cq}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=cqb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=code[5:0]}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ck}
C {opin.sym} -400 -120 0 0 {name=p7 lab=ckb}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vss}
T {code inverters} -60 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=NPB0 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=code[0]}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=cb0}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {static code, minimum size} 110 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NNB0 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=code[0]}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=cb0}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 0 150 0 0 {name=NPB1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=code[1]}
C {lab_pin.sym} 20 120 0 1 {name=l10 lab=cb1}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} 0 300 0 0 {name=NNB1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=code[1]}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=cb1}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} 0 450 0 0 {name=NPB2 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 450 0 0 {name=l17 lab=code[2]}
C {lab_pin.sym} 20 420 0 1 {name=l18 lab=cb2}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=NNB2 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=code[2]}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=cb2}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 750 0 0 {name=NPB3 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 750 0 0 {name=l25 lab=code[3]}
C {lab_pin.sym} 20 720 0 1 {name=l26 lab=cb3}
C {lab_pin.sym} 20 780 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 0 900 0 0 {name=NNB3 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 900 0 0 {name=l29 lab=code[3]}
C {lab_pin.sym} 20 870 0 1 {name=l30 lab=cb3}
C {lab_pin.sym} 20 930 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 0 1050 0 0 {name=NPB4 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 1050 0 0 {name=l33 lab=code[4]}
C {lab_pin.sym} 20 1020 0 1 {name=l34 lab=cb4}
C {lab_pin.sym} 20 1080 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=NNB4 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 1200 0 0 {name=l37 lab=code[4]}
C {lab_pin.sym} 20 1170 0 1 {name=l38 lab=cb4}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 0 1350 0 0 {name=NPB5 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 1350 0 0 {name=l41 lab=code[5]}
C {lab_pin.sym} 20 1320 0 1 {name=l42 lab=cb5}
C {lab_pin.sym} 20 1380 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 0 1500 0 0 {name=NNB5 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} -20 1500 0 0 {name=l45 lab=code[5]}
C {lab_pin.sym} 20 1470 0 1 {name=l46 lab=cb5}
C {lab_pin.sym} 20 1530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l48 lab=vss}
T {XOR with code[4]} 360 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 420 -150 0 0 {name=NPX0A model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 -150 0 0 {name=l49 lab=code[0]}
C {lab_pin.sym} 440 -180 0 1 {name=l50 lab=xm0}
C {lab_pin.sym} 440 -120 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 440 -150 0 1 {name=l52 lab=vdd}
T {AOI22: XOR} 530 -160 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 420 0 0 0 {name=NPX0B model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 0 0 0 {name=l53 lab=code[4]}
C {lab_pin.sym} 440 -30 0 1 {name=l54 lab=xm0}
C {lab_pin.sym} 440 30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l56 lab=vdd}
C {asap7/pfet.sym} 420 150 0 0 {name=NPX0C model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 150 0 0 {name=l57 lab=cb0}
C {lab_pin.sym} 440 120 0 1 {name=l58 lab=tq0}
C {lab_pin.sym} 440 180 0 1 {name=l59 lab=xm0}
C {lab_pin.sym} 440 150 0 1 {name=l60 lab=vdd}
C {asap7/pfet.sym} 420 300 0 0 {name=NPX0D model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 300 0 0 {name=l61 lab=cb4}
C {lab_pin.sym} 440 270 0 1 {name=l62 lab=tq0}
C {lab_pin.sym} 440 330 0 1 {name=l63 lab=xm0}
C {lab_pin.sym} 440 300 0 1 {name=l64 lab=vdd}
C {asap7/nfet.sym} 420 450 0 0 {name=NNX0A model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 450 0 0 {name=l65 lab=code[0]}
C {lab_pin.sym} 440 420 0 1 {name=l66 lab=tq0}
C {lab_pin.sym} 440 480 0 1 {name=l67 lab=xa0}
C {lab_pin.sym} 440 450 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 420 600 0 0 {name=NNX0B model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 600 0 0 {name=l69 lab=code[4]}
C {lab_pin.sym} 440 570 0 1 {name=l70 lab=xa0}
C {lab_pin.sym} 440 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 420 750 0 0 {name=NNX0C model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 750 0 0 {name=l73 lab=cb0}
C {lab_pin.sym} 440 720 0 1 {name=l74 lab=tq0}
C {lab_pin.sym} 440 780 0 1 {name=l75 lab=xb0}
C {lab_pin.sym} 440 750 0 1 {name=l76 lab=vss}
C {asap7/nfet.sym} 420 900 0 0 {name=NNX0D model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 900 0 0 {name=l77 lab=cb4}
C {lab_pin.sym} 440 870 0 1 {name=l78 lab=xb0}
C {lab_pin.sym} 440 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l80 lab=vss}
C {asap7/pfet.sym} 420 1050 0 0 {name=NPX1A model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1050 0 0 {name=l81 lab=code[1]}
C {lab_pin.sym} 440 1020 0 1 {name=l82 lab=xm1}
C {lab_pin.sym} 440 1080 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 440 1050 0 1 {name=l84 lab=vdd}
C {asap7/pfet.sym} 420 1200 0 0 {name=NPX1B model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1200 0 0 {name=l85 lab=code[4]}
C {lab_pin.sym} 440 1170 0 1 {name=l86 lab=xm1}
C {lab_pin.sym} 440 1230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l88 lab=vdd}
C {asap7/pfet.sym} 420 1350 0 0 {name=NPX1C model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1350 0 0 {name=l89 lab=cb1}
C {lab_pin.sym} 440 1320 0 1 {name=l90 lab=tq1}
C {lab_pin.sym} 440 1380 0 1 {name=l91 lab=xm1}
C {lab_pin.sym} 440 1350 0 1 {name=l92 lab=vdd}
C {asap7/pfet.sym} 420 1500 0 0 {name=NPX1D model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1500 0 0 {name=l93 lab=cb4}
C {lab_pin.sym} 440 1470 0 1 {name=l94 lab=tq1}
C {lab_pin.sym} 440 1530 0 1 {name=l95 lab=xm1}
C {lab_pin.sym} 440 1500 0 1 {name=l96 lab=vdd}
C {asap7/nfet.sym} 420 1650 0 0 {name=NNX1A model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1650 0 0 {name=l97 lab=code[1]}
C {lab_pin.sym} 440 1620 0 1 {name=l98 lab=tq1}
C {lab_pin.sym} 440 1680 0 1 {name=l99 lab=xa1}
C {lab_pin.sym} 440 1650 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 420 1800 0 0 {name=NNX1B model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1800 0 0 {name=l101 lab=code[4]}
C {lab_pin.sym} 440 1770 0 1 {name=l102 lab=xa1}
C {lab_pin.sym} 440 1830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1800 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 420 1950 0 0 {name=NNX1C model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 1950 0 0 {name=l105 lab=cb1}
C {lab_pin.sym} 440 1920 0 1 {name=l106 lab=tq1}
C {lab_pin.sym} 440 1980 0 1 {name=l107 lab=xb1}
C {lab_pin.sym} 440 1950 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 420 2100 0 0 {name=NNX1D model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 2100 0 0 {name=l109 lab=cb4}
C {lab_pin.sym} 440 2070 0 1 {name=l110 lab=xb1}
C {lab_pin.sym} 440 2130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 440 2100 0 1 {name=l112 lab=vss}
C {asap7/pfet.sym} 420 2250 0 0 {name=NPX2A model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 2250 0 0 {name=l113 lab=code[2]}
C {lab_pin.sym} 440 2220 0 1 {name=l114 lab=xm2}
C {lab_pin.sym} 440 2280 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 440 2250 0 1 {name=l116 lab=vdd}
C {asap7/pfet.sym} 420 2400 0 0 {name=NPX2B model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 2400 0 0 {name=l117 lab=code[4]}
C {lab_pin.sym} 440 2370 0 1 {name=l118 lab=xm2}
C {lab_pin.sym} 440 2430 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 440 2400 0 1 {name=l120 lab=vdd}
C {asap7/pfet.sym} 420 2550 0 0 {name=NPX2C model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 2550 0 0 {name=l121 lab=cb2}
C {lab_pin.sym} 440 2520 0 1 {name=l122 lab=tq2}
C {lab_pin.sym} 440 2580 0 1 {name=l123 lab=xm2}
C {lab_pin.sym} 440 2550 0 1 {name=l124 lab=vdd}
C {asap7/pfet.sym} 420 2700 0 0 {name=NPX2D model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 2700 0 0 {name=l125 lab=cb4}
C {lab_pin.sym} 440 2670 0 1 {name=l126 lab=tq2}
C {lab_pin.sym} 440 2730 0 1 {name=l127 lab=xm2}
C {lab_pin.sym} 440 2700 0 1 {name=l128 lab=vdd}
C {asap7/nfet.sym} 420 2850 0 0 {name=NNX2A model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 2850 0 0 {name=l129 lab=code[2]}
C {lab_pin.sym} 440 2820 0 1 {name=l130 lab=tq2}
C {lab_pin.sym} 440 2880 0 1 {name=l131 lab=xa2}
C {lab_pin.sym} 440 2850 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 420 3000 0 0 {name=NNX2B model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3000 0 0 {name=l133 lab=code[4]}
C {lab_pin.sym} 440 2970 0 1 {name=l134 lab=xa2}
C {lab_pin.sym} 440 3030 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 440 3000 0 1 {name=l136 lab=vss}
C {asap7/nfet.sym} 420 3150 0 0 {name=NNX2C model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3150 0 0 {name=l137 lab=cb2}
C {lab_pin.sym} 440 3120 0 1 {name=l138 lab=tq2}
C {lab_pin.sym} 440 3180 0 1 {name=l139 lab=xb2}
C {lab_pin.sym} 440 3150 0 1 {name=l140 lab=vss}
C {asap7/nfet.sym} 420 3300 0 0 {name=NNX2D model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3300 0 0 {name=l141 lab=cb4}
C {lab_pin.sym} 440 3270 0 1 {name=l142 lab=xb2}
C {lab_pin.sym} 440 3330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 440 3300 0 1 {name=l144 lab=vss}
C {asap7/pfet.sym} 420 3450 0 0 {name=NPX3A model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3450 0 0 {name=l145 lab=code[3]}
C {lab_pin.sym} 440 3420 0 1 {name=l146 lab=xm3}
C {lab_pin.sym} 440 3480 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 440 3450 0 1 {name=l148 lab=vdd}
C {asap7/pfet.sym} 420 3600 0 0 {name=NPX3B model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3600 0 0 {name=l149 lab=code[4]}
C {lab_pin.sym} 440 3570 0 1 {name=l150 lab=xm3}
C {lab_pin.sym} 440 3630 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 440 3600 0 1 {name=l152 lab=vdd}
C {asap7/pfet.sym} 420 3750 0 0 {name=NPX3C model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3750 0 0 {name=l153 lab=cb3}
C {lab_pin.sym} 440 3720 0 1 {name=l154 lab=tq3}
C {lab_pin.sym} 440 3780 0 1 {name=l155 lab=xm3}
C {lab_pin.sym} 440 3750 0 1 {name=l156 lab=vdd}
C {asap7/pfet.sym} 420 3900 0 0 {name=NPX3D model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 3900 0 0 {name=l157 lab=cb4}
C {lab_pin.sym} 440 3870 0 1 {name=l158 lab=tq3}
C {lab_pin.sym} 440 3930 0 1 {name=l159 lab=xm3}
C {lab_pin.sym} 440 3900 0 1 {name=l160 lab=vdd}
C {asap7/nfet.sym} 420 4050 0 0 {name=NNX3A model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4050 0 0 {name=l161 lab=code[3]}
C {lab_pin.sym} 440 4020 0 1 {name=l162 lab=tq3}
C {lab_pin.sym} 440 4080 0 1 {name=l163 lab=xa3}
C {lab_pin.sym} 440 4050 0 1 {name=l164 lab=vss}
C {asap7/nfet.sym} 420 4200 0 0 {name=NNX3B model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4200 0 0 {name=l165 lab=code[4]}
C {lab_pin.sym} 440 4170 0 1 {name=l166 lab=xa3}
C {lab_pin.sym} 440 4230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 440 4200 0 1 {name=l168 lab=vss}
C {asap7/nfet.sym} 420 4350 0 0 {name=NNX3C model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4350 0 0 {name=l169 lab=cb3}
C {lab_pin.sym} 440 4320 0 1 {name=l170 lab=tq3}
C {lab_pin.sym} 440 4380 0 1 {name=l171 lab=xb3}
C {lab_pin.sym} 440 4350 0 1 {name=l172 lab=vss}
C {asap7/nfet.sym} 420 4500 0 0 {name=NNX3D model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4500 0 0 {name=l173 lab=cb4}
C {lab_pin.sym} 440 4470 0 1 {name=l174 lab=xb3}
C {lab_pin.sym} 440 4530 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 4500 0 1 {name=l176 lab=vss}
C {asap7/pfet.sym} 420 4650 0 0 {name=NPX5A model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4650 0 0 {name=l177 lab=code[5]}
C {lab_pin.sym} 440 4620 0 1 {name=l178 lab=xm5}
C {lab_pin.sym} 440 4680 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 440 4650 0 1 {name=l180 lab=vdd}
C {asap7/pfet.sym} 420 4800 0 0 {name=NPX5B model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4800 0 0 {name=l181 lab=code[4]}
C {lab_pin.sym} 440 4770 0 1 {name=l182 lab=xm5}
C {lab_pin.sym} 440 4830 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 440 4800 0 1 {name=l184 lab=vdd}
C {asap7/pfet.sym} 420 4950 0 0 {name=NPX5C model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 4950 0 0 {name=l185 lab=cb5}
C {lab_pin.sym} 440 4920 0 1 {name=l186 lab=sgi}
C {lab_pin.sym} 440 4980 0 1 {name=l187 lab=xm5}
C {lab_pin.sym} 440 4950 0 1 {name=l188 lab=vdd}
C {asap7/pfet.sym} 420 5100 0 0 {name=NPX5D model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 5100 0 0 {name=l189 lab=cb4}
C {lab_pin.sym} 440 5070 0 1 {name=l190 lab=sgi}
C {lab_pin.sym} 440 5130 0 1 {name=l191 lab=xm5}
C {lab_pin.sym} 440 5100 0 1 {name=l192 lab=vdd}
C {asap7/nfet.sym} 420 5250 0 0 {name=NNX5A model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 5250 0 0 {name=l193 lab=code[5]}
C {lab_pin.sym} 440 5220 0 1 {name=l194 lab=sgi}
C {lab_pin.sym} 440 5280 0 1 {name=l195 lab=xa5}
C {lab_pin.sym} 440 5250 0 1 {name=l196 lab=vss}
C {asap7/nfet.sym} 420 5400 0 0 {name=NNX5B model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 5400 0 0 {name=l197 lab=code[4]}
C {lab_pin.sym} 440 5370 0 1 {name=l198 lab=xa5}
C {lab_pin.sym} 440 5430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 440 5400 0 1 {name=l200 lab=vss}
C {asap7/nfet.sym} 420 5550 0 0 {name=NNX5C model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 5550 0 0 {name=l201 lab=cb5}
C {lab_pin.sym} 440 5520 0 1 {name=l202 lab=sgi}
C {lab_pin.sym} 440 5580 0 1 {name=l203 lab=xb5}
C {lab_pin.sym} 440 5550 0 1 {name=l204 lab=vss}
C {asap7/nfet.sym} 420 5700 0 0 {name=NNX5D model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 400 5700 0 0 {name=l205 lab=cb4}
C {lab_pin.sym} 440 5670 0 1 {name=l206 lab=xb5}
C {lab_pin.sym} 440 5730 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 440 5700 0 1 {name=l208 lab=vss}
T {complements} 780 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 840 -150 0 0 {name=NPCTI0 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 -150 0 0 {name=l209 lab=tq0}
C {lab_pin.sym} 860 -180 0 1 {name=l210 lab=ti0}
C {lab_pin.sym} 860 -120 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 860 -150 0 1 {name=l212 lab=vdd}
C {asap7/nfet.sym} 840 0 0 0 {name=NNCTI0 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 0 0 0 {name=l213 lab=tq0}
C {lab_pin.sym} 860 -30 0 1 {name=l214 lab=ti0}
C {lab_pin.sym} 860 30 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l216 lab=vss}
C {asap7/pfet.sym} 840 150 0 0 {name=NPCTI1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 150 0 0 {name=l217 lab=tq1}
C {lab_pin.sym} 860 120 0 1 {name=l218 lab=ti1}
C {lab_pin.sym} 860 180 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 860 150 0 1 {name=l220 lab=vdd}
C {asap7/nfet.sym} 840 300 0 0 {name=NNCTI1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 300 0 0 {name=l221 lab=tq1}
C {lab_pin.sym} 860 270 0 1 {name=l222 lab=ti1}
C {lab_pin.sym} 860 330 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l224 lab=vss}
C {asap7/pfet.sym} 840 450 0 0 {name=NPCTI2 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l225 lab=tq2}
C {lab_pin.sym} 860 420 0 1 {name=l226 lab=ti2}
C {lab_pin.sym} 860 480 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 860 450 0 1 {name=l228 lab=vdd}
C {asap7/nfet.sym} 840 600 0 0 {name=NNCTI2 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 600 0 0 {name=l229 lab=tq2}
C {lab_pin.sym} 860 570 0 1 {name=l230 lab=ti2}
C {lab_pin.sym} 860 630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l232 lab=vss}
C {asap7/pfet.sym} 840 750 0 0 {name=NPCTI3 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 750 0 0 {name=l233 lab=tq3}
C {lab_pin.sym} 860 720 0 1 {name=l234 lab=ti3}
C {lab_pin.sym} 860 780 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 860 750 0 1 {name=l236 lab=vdd}
C {asap7/nfet.sym} 840 900 0 0 {name=NNCTI3 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 900 0 0 {name=l237 lab=tq3}
C {lab_pin.sym} 860 870 0 1 {name=l238 lab=ti3}
C {lab_pin.sym} 860 930 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 860 900 0 1 {name=l240 lab=vss}
C {asap7/pfet.sym} 840 1050 0 0 {name=NPCSGIB model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 1050 0 0 {name=l241 lab=sgi}
C {lab_pin.sym} 860 1020 0 1 {name=l242 lab=sgib}
C {lab_pin.sym} 860 1080 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 860 1050 0 1 {name=l244 lab=vdd}
C {asap7/nfet.sym} 840 1200 0 0 {name=NNCSGIB model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 1200 0 0 {name=l245 lab=sgi}
C {lab_pin.sym} 860 1170 0 1 {name=l246 lab=sgib}
C {lab_pin.sym} 860 1230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l248 lab=vss}
T {I shaping buffer} 1200 -260 0 0 0.3 0.3 {}
C {asap7/res.sym} 1260 -150 0 0 {name=RIP value=6k}
C {lab_pin.sym} 1260 -180 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1260 -120 0 0 {name=l250 lab=bip}
T {6k: 40 uA gives 240 mV} 1370 -160 0 0 0.18 0.18 {}
C {asap7/res.sym} 1260 0 0 0 {name=RIN value=6k}
C {lab_pin.sym} 1260 -30 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1260 30 0 0 {name=l252 lab=bin}
C {asap7/cap.sym} 1260 150 0 0 {name=CIP value=6f}
C {lab_pin.sym} 1260 120 0 0 {name=l253 lab=bip}
C {lab_pin.sym} 1260 180 0 0 {name=l254 lab=vss}
T {6f: first pole, 36 ps} 1370 140 0 0 0.18 0.18 {}
C {asap7/cap.sym} 1260 300 0 0 {name=CIN value=6f}
C {lab_pin.sym} 1260 270 0 0 {name=l255 lab=bin}
C {lab_pin.sym} 1260 330 0 0 {name=l256 lab=vss}
C {asap7/res.sym} 1260 450 0 0 {name=RFIP value=5k}
C {lab_pin.sym} 1260 420 0 0 {name=l257 lab=bip}
C {lab_pin.sym} 1260 480 0 0 {name=l258 lab=fip}
T {5k and 6f: second pole makes the edges near sine} 1370 440 0 0 0.18 0.18 {}
C {asap7/res.sym} 1260 600 0 0 {name=RFIN value=5k}
C {lab_pin.sym} 1260 570 0 0 {name=l259 lab=bin}
C {lab_pin.sym} 1260 630 0 0 {name=l260 lab=fin}
C {asap7/cap.sym} 1260 750 0 0 {name=CFIP value=6f}
C {lab_pin.sym} 1260 720 0 0 {name=l261 lab=fip}
C {lab_pin.sym} 1260 780 0 0 {name=l262 lab=vss}
C {asap7/cap.sym} 1260 900 0 0 {name=CFIN value=6f}
C {lab_pin.sym} 1260 870 0 0 {name=l263 lab=fin}
C {lab_pin.sym} 1260 930 0 0 {name=l264 lab=vss}
C {asap7/nfet.sym} 1260 1050 0 0 {name=NIP1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1240 1050 0 0 {name=l265 lab=ci}
C {lab_pin.sym} 1280 1020 0 1 {name=l266 lab=bin}
C {lab_pin.sym} 1280 1080 0 1 {name=l267 lab=sip}
C {lab_pin.sym} 1280 1050 0 1 {name=l268 lab=vss}
T {4 fins: switched fully by CMOS gates} 1370 1040 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1260 1200 0 0 {name=NIP2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1240 1200 0 0 {name=l269 lab=cib}
C {lab_pin.sym} 1280 1170 0 1 {name=l270 lab=bip}
C {lab_pin.sym} 1280 1230 0 1 {name=l271 lab=sip}
C {lab_pin.sym} 1280 1200 0 1 {name=l272 lab=vss}
C {asap7/nfet.sym} 1260 1350 0 0 {name=NIN1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1240 1350 0 0 {name=l273 lab=ci}
C {lab_pin.sym} 1280 1320 0 1 {name=l274 lab=bip}
C {lab_pin.sym} 1280 1380 0 1 {name=l275 lab=sin}
C {lab_pin.sym} 1280 1350 0 1 {name=l276 lab=vss}
T {negative pair, drains swapped} 1370 1340 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1260 1500 0 0 {name=NIN2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1240 1500 0 0 {name=l277 lab=cib}
C {lab_pin.sym} 1280 1470 0 1 {name=l278 lab=bin}
C {lab_pin.sym} 1280 1530 0 1 {name=l279 lab=sin}
C {lab_pin.sym} 1280 1500 0 1 {name=l280 lab=vss}
C {asap7/nfet.sym} 1260 1650 0 0 {name=NISP model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1240 1650 0 0 {name=l281 lab=sgib}
C {lab_pin.sym} 1280 1620 0 1 {name=l282 lab=sip}
C {lab_pin.sym} 1280 1680 0 1 {name=l283 lab=tib}
C {lab_pin.sym} 1280 1650 0 1 {name=l284 lab=vss}
T {sign switch, 4 fins} 1370 1640 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1260 1800 0 0 {name=NISN model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1240 1800 0 0 {name=l285 lab=sgi}
C {lab_pin.sym} 1280 1770 0 1 {name=l286 lab=sin}
C {lab_pin.sym} 1280 1830 0 1 {name=l287 lab=tib}
C {lab_pin.sym} 1280 1800 0 1 {name=l288 lab=vss}
C {asap7/nfet.sym} 1260 1950 0 0 {name=NIT model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1240 1950 0 0 {name=l289 lab=vbn}
C {lab_pin.sym} 1280 1920 0 1 {name=l290 lab=tib}
C {lab_pin.sym} 1280 1980 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1280 1950 0 1 {name=l292 lab=vss}
T {8 fins: 40 uA} 1370 1940 0 0 0.18 0.18 {}
T {Q shaping buffer} 1620 -260 0 0 0.3 0.3 {}
C {asap7/res.sym} 1680 -150 0 0 {name=RQP value=6k}
C {lab_pin.sym} 1680 -180 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1680 -120 0 0 {name=l294 lab=bqp}
T {6k: 40 uA gives 240 mV} 1790 -160 0 0 0.18 0.18 {}
C {asap7/res.sym} 1680 0 0 0 {name=RQN value=6k}
C {lab_pin.sym} 1680 -30 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1680 30 0 0 {name=l296 lab=bqn}
C {asap7/cap.sym} 1680 150 0 0 {name=CQP value=6f}
C {lab_pin.sym} 1680 120 0 0 {name=l297 lab=bqp}
C {lab_pin.sym} 1680 180 0 0 {name=l298 lab=vss}
T {6f: first pole, 36 ps} 1790 140 0 0 0.18 0.18 {}
C {asap7/cap.sym} 1680 300 0 0 {name=CQN value=6f}
C {lab_pin.sym} 1680 270 0 0 {name=l299 lab=bqn}
C {lab_pin.sym} 1680 330 0 0 {name=l300 lab=vss}
C {asap7/res.sym} 1680 450 0 0 {name=RFQP value=5k}
C {lab_pin.sym} 1680 420 0 0 {name=l301 lab=bqp}
C {lab_pin.sym} 1680 480 0 0 {name=l302 lab=fqp}
T {5k and 6f: second pole makes the edges near sine} 1790 440 0 0 0.18 0.18 {}
C {asap7/res.sym} 1680 600 0 0 {name=RFQN value=5k}
C {lab_pin.sym} 1680 570 0 0 {name=l303 lab=bqn}
C {lab_pin.sym} 1680 630 0 0 {name=l304 lab=fqn}
C {asap7/cap.sym} 1680 750 0 0 {name=CFQP value=6f}
C {lab_pin.sym} 1680 720 0 0 {name=l305 lab=fqp}
C {lab_pin.sym} 1680 780 0 0 {name=l306 lab=vss}
C {asap7/cap.sym} 1680 900 0 0 {name=CFQN value=6f}
C {lab_pin.sym} 1680 870 0 0 {name=l307 lab=fqn}
C {lab_pin.sym} 1680 930 0 0 {name=l308 lab=vss}
C {asap7/nfet.sym} 1680 1050 0 0 {name=NQP1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1660 1050 0 0 {name=l309 lab=cq}
C {lab_pin.sym} 1700 1020 0 1 {name=l310 lab=bqn}
C {lab_pin.sym} 1700 1080 0 1 {name=l311 lab=sqp}
C {lab_pin.sym} 1700 1050 0 1 {name=l312 lab=vss}
T {4 fins: switched fully by CMOS gates} 1790 1040 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1680 1200 0 0 {name=NQP2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1660 1200 0 0 {name=l313 lab=cqb}
C {lab_pin.sym} 1700 1170 0 1 {name=l314 lab=bqp}
C {lab_pin.sym} 1700 1230 0 1 {name=l315 lab=sqp}
C {lab_pin.sym} 1700 1200 0 1 {name=l316 lab=vss}
C {asap7/nfet.sym} 1680 1350 0 0 {name=NQN1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1660 1350 0 0 {name=l317 lab=cq}
C {lab_pin.sym} 1700 1320 0 1 {name=l318 lab=bqp}
C {lab_pin.sym} 1700 1380 0 1 {name=l319 lab=sqn}
C {lab_pin.sym} 1700 1350 0 1 {name=l320 lab=vss}
T {negative pair, drains swapped} 1790 1340 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1680 1500 0 0 {name=NQN2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1660 1500 0 0 {name=l321 lab=cqb}
C {lab_pin.sym} 1700 1470 0 1 {name=l322 lab=bqn}
C {lab_pin.sym} 1700 1530 0 1 {name=l323 lab=sqn}
C {lab_pin.sym} 1700 1500 0 1 {name=l324 lab=vss}
C {asap7/nfet.sym} 1680 1650 0 0 {name=NQSP model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1660 1650 0 0 {name=l325 lab=cb5}
C {lab_pin.sym} 1700 1620 0 1 {name=l326 lab=sqp}
C {lab_pin.sym} 1700 1680 0 1 {name=l327 lab=tqb}
C {lab_pin.sym} 1700 1650 0 1 {name=l328 lab=vss}
T {sign switch, 4 fins} 1790 1640 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1680 1800 0 0 {name=NQSN model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1660 1800 0 0 {name=l329 lab=code[5]}
C {lab_pin.sym} 1700 1770 0 1 {name=l330 lab=sqn}
C {lab_pin.sym} 1700 1830 0 1 {name=l331 lab=tqb}
C {lab_pin.sym} 1700 1800 0 1 {name=l332 lab=vss}
C {asap7/nfet.sym} 1680 1950 0 0 {name=NQT model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1660 1950 0 0 {name=l333 lab=vbn}
C {lab_pin.sym} 1700 1920 0 1 {name=l334 lab=tqb}
C {lab_pin.sym} 1700 1980 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1700 1950 0 1 {name=l336 lab=vss}
T {8 fins: 40 uA} 1790 1940 0 0 0.18 0.18 {}
T {interpolating pairs} 2040 -260 0 0 0.3 0.3 {}
C {asap7/res.sym} 2100 -150 0 0 {name=ROP value=2.5k}
C {lab_pin.sym} 2100 -180 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 2100 -120 0 0 {name=l338 lab=op}
T {2.5k: 80 uA gives 200 mV} 2210 -160 0 0 0.18 0.18 {}
C {asap7/res.sym} 2100 0 0 0 {name=RON value=2.5k}
C {lab_pin.sym} 2100 -30 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l340 lab=on}
C {asap7/nfet.sym} 2100 150 0 0 {name=NCI1 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 2080 150 0 0 {name=l341 lab=fip}
C {lab_pin.sym} 2120 120 0 1 {name=l342 lab=on}
C {lab_pin.sym} 2120 180 0 1 {name=l343 lab=ti}
C {lab_pin.sym} 2120 150 0 1 {name=l344 lab=vss}
T {8 fins: linear over the shaped swing} 2210 140 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2100 300 0 0 {name=NCI2 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 2080 300 0 0 {name=l345 lab=fin}
C {lab_pin.sym} 2120 270 0 1 {name=l346 lab=op}
C {lab_pin.sym} 2120 330 0 1 {name=l347 lab=ti}
C {lab_pin.sym} 2120 300 0 1 {name=l348 lab=vss}
C {asap7/nfet.sym} 2100 450 0 0 {name=NCQ1 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 2080 450 0 0 {name=l349 lab=fqp}
C {lab_pin.sym} 2120 420 0 1 {name=l350 lab=on}
C {lab_pin.sym} 2120 480 0 1 {name=l351 lab=tq}
C {lab_pin.sym} 2120 450 0 1 {name=l352 lab=vss}
T {Q axis} 2210 440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=NCQ2 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 2080 600 0 0 {name=l353 lab=fqn}
C {lab_pin.sym} 2120 570 0 1 {name=l354 lab=op}
C {lab_pin.sym} 2120 630 0 1 {name=l355 lab=tq}
C {lab_pin.sym} 2120 600 0 1 {name=l356 lab=vss}
T {weight cells} 2460 -260 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 2520 -150 0 0 {name=NWF model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2500 -150 0 0 {name=l357 lab=vbn}
C {lab_pin.sym} 2540 -180 0 1 {name=l358 lab=wf}
C {lab_pin.sym} 2540 -120 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2540 -150 0 1 {name=l360 lab=vss}
T {1 x 5 uA, always on the start phase} 2630 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2520 0 0 0 {name=NSFI model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2500 0 0 0 {name=l361 lab=cb4}
C {lab_pin.sym} 2540 -30 0 1 {name=l362 lab=ti}
C {lab_pin.sym} 2540 30 0 1 {name=l363 lab=wf}
C {lab_pin.sym} 2540 0 0 1 {name=l364 lab=vss}
C {asap7/nfet.sym} 2520 150 0 0 {name=NSFQ model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2500 150 0 0 {name=l365 lab=code[4]}
C {lab_pin.sym} 2540 120 0 1 {name=l366 lab=tq}
C {lab_pin.sym} 2540 180 0 1 {name=l367 lab=wf}
C {lab_pin.sym} 2540 150 0 1 {name=l368 lab=vss}
C {asap7/nfet.sym} 2520 300 0 0 {name=NW0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2500 300 0 0 {name=l369 lab=vbn}
C {lab_pin.sym} 2540 270 0 1 {name=l370 lab=w0}
C {lab_pin.sym} 2540 330 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 2540 300 0 1 {name=l372 lab=vss}
T {1 x 5 uA, switches one fin a unit} 2630 290 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2520 450 0 0 {name=NS0I model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2500 450 0 0 {name=l373 lab=ti0}
C {lab_pin.sym} 2540 420 0 1 {name=l374 lab=ti}
C {lab_pin.sym} 2540 480 0 1 {name=l375 lab=w0}
C {lab_pin.sym} 2540 450 0 1 {name=l376 lab=vss}
C {asap7/nfet.sym} 2520 600 0 0 {name=NS0Q model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2500 600 0 0 {name=l377 lab=tq0}
C {lab_pin.sym} 2540 570 0 1 {name=l378 lab=tq}
C {lab_pin.sym} 2540 630 0 1 {name=l379 lab=w0}
C {lab_pin.sym} 2540 600 0 1 {name=l380 lab=vss}
C {asap7/nfet.sym} 2520 750 0 0 {name=NW1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2500 750 0 0 {name=l381 lab=vbn}
C {lab_pin.sym} 2540 720 0 1 {name=l382 lab=w1}
C {lab_pin.sym} 2540 780 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 2540 750 0 1 {name=l384 lab=vss}
T {2 x 5 uA} 2630 740 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2520 900 0 0 {name=NS1I model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2500 900 0 0 {name=l385 lab=ti1}
C {lab_pin.sym} 2540 870 0 1 {name=l386 lab=ti}
C {lab_pin.sym} 2540 930 0 1 {name=l387 lab=w1}
C {lab_pin.sym} 2540 900 0 1 {name=l388 lab=vss}
C {asap7/nfet.sym} 2520 1050 0 0 {name=NS1Q model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2500 1050 0 0 {name=l389 lab=tq1}
C {lab_pin.sym} 2540 1020 0 1 {name=l390 lab=tq}
C {lab_pin.sym} 2540 1080 0 1 {name=l391 lab=w1}
C {lab_pin.sym} 2540 1050 0 1 {name=l392 lab=vss}
C {asap7/nfet.sym} 2520 1200 0 0 {name=NW2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2500 1200 0 0 {name=l393 lab=vbn}
C {lab_pin.sym} 2540 1170 0 1 {name=l394 lab=w2}
C {lab_pin.sym} 2540 1230 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 2540 1200 0 1 {name=l396 lab=vss}
T {4 x 5 uA} 2630 1190 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2520 1350 0 0 {name=NS2I model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2500 1350 0 0 {name=l397 lab=ti2}
C {lab_pin.sym} 2540 1320 0 1 {name=l398 lab=ti}
C {lab_pin.sym} 2540 1380 0 1 {name=l399 lab=w2}
C {lab_pin.sym} 2540 1350 0 1 {name=l400 lab=vss}
C {asap7/nfet.sym} 2520 1500 0 0 {name=NS2Q model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2500 1500 0 0 {name=l401 lab=tq2}
C {lab_pin.sym} 2540 1470 0 1 {name=l402 lab=tq}
C {lab_pin.sym} 2540 1530 0 1 {name=l403 lab=w2}
C {lab_pin.sym} 2540 1500 0 1 {name=l404 lab=vss}
C {asap7/nfet.sym} 2520 1650 0 0 {name=NW3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 2500 1650 0 0 {name=l405 lab=vbn}
C {lab_pin.sym} 2540 1620 0 1 {name=l406 lab=w3}
C {lab_pin.sym} 2540 1680 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2540 1650 0 1 {name=l408 lab=vss}
T {8 x 5 uA} 2630 1640 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2520 1800 0 0 {name=NS3I model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 2500 1800 0 0 {name=l409 lab=ti3}
C {lab_pin.sym} 2540 1770 0 1 {name=l410 lab=ti}
C {lab_pin.sym} 2540 1830 0 1 {name=l411 lab=w3}
C {lab_pin.sym} 2540 1800 0 1 {name=l412 lab=vss}
C {asap7/nfet.sym} 2520 1950 0 0 {name=NS3Q model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 2500 1950 0 0 {name=l413 lab=tq3}
C {lab_pin.sym} 2540 1920 0 1 {name=l414 lab=tq}
C {lab_pin.sym} 2540 1980 0 1 {name=l415 lab=w3}
C {lab_pin.sym} 2540 1950 0 1 {name=l416 lab=vss}
T {output receiver} 2880 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2940 -150 0 0 {name=NPREP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2920 -150 0 0 {name=l417 lab=vtrip}
C {lab_pin.sym} 2960 -180 0 1 {name=l418 lab=vtrip}
C {lab_pin.sym} 2960 -120 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 2960 -150 0 1 {name=l420 lab=vdd}
T {1 fin each: trip point reference} 3050 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2940 0 0 0 {name=NNREP model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2920 0 0 0 {name=l421 lab=vtrip}
C {lab_pin.sym} 2960 -30 0 1 {name=l422 lab=vtrip}
C {lab_pin.sym} 2960 30 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 2960 0 0 1 {name=l424 lab=vss}
C {asap7/cap.sym} 2940 150 0 0 {name=CREP value=20f}
C {lab_pin.sym} 2940 120 0 0 {name=l425 lab=vtrip}
C {lab_pin.sym} 2940 180 0 0 {name=l426 lab=vss}
C {asap7/cap.sym} 2940 300 0 0 {name=COP value=5f}
C {lab_pin.sym} 2940 270 0 0 {name=l427 lab=op}
C {lab_pin.sym} 2940 330 0 0 {name=l428 lab=xop}
T {5f coupling, 50k bias: about 0.3 ns} 3050 290 0 0 0.18 0.18 {}
C {asap7/cap.sym} 2940 450 0 0 {name=CON value=5f}
C {lab_pin.sym} 2940 420 0 0 {name=l429 lab=on}
C {lab_pin.sym} 2940 480 0 0 {name=l430 lab=xon}
C {asap7/res.sym} 2940 600 0 0 {name=RXP value=50k}
C {lab_pin.sym} 2940 570 0 0 {name=l431 lab=xop}
C {lab_pin.sym} 2940 630 0 0 {name=l432 lab=vtrip}
C {asap7/res.sym} 2940 750 0 0 {name=RXN value=50k}
C {lab_pin.sym} 2940 720 0 0 {name=l433 lab=xon}
C {lab_pin.sym} 2940 780 0 0 {name=l434 lab=vtrip}
T {output drivers} 3300 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3360 -150 0 0 {name=NPOP1 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3340 -150 0 0 {name=l435 lab=xon}
C {lab_pin.sym} 3380 -180 0 1 {name=l436 lab=yp}
C {lab_pin.sym} 3380 -120 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 3380 -150 0 1 {name=l438 lab=vdd}
T {2, 3 and 6 fins into 3 fF} 3470 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 3360 0 0 0 {name=NNOP1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3340 0 0 0 {name=l439 lab=xon}
C {lab_pin.sym} 3380 -30 0 1 {name=l440 lab=yp}
C {lab_pin.sym} 3380 30 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 3380 0 0 1 {name=l442 lab=vss}
C {asap7/pfet.sym} 3360 150 0 0 {name=NPON1 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3340 150 0 0 {name=l443 lab=xop}
C {lab_pin.sym} 3380 120 0 1 {name=l444 lab=yn}
C {lab_pin.sym} 3380 180 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} 3380 150 0 1 {name=l446 lab=vdd}
C {asap7/nfet.sym} 3360 300 0 0 {name=NNON1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3340 300 0 0 {name=l447 lab=xop}
C {lab_pin.sym} 3380 270 0 1 {name=l448 lab=yn}
C {lab_pin.sym} 3380 330 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 3380 300 0 1 {name=l450 lab=vss}
C {asap7/pfet.sym} 3360 450 0 0 {name=NPOP2 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 3340 450 0 0 {name=l451 lab=yp}
C {lab_pin.sym} 3380 420 0 1 {name=l452 lab=zp}
C {lab_pin.sym} 3380 480 0 1 {name=l453 lab=vdd}
C {lab_pin.sym} 3380 450 0 1 {name=l454 lab=vdd}
C {asap7/nfet.sym} 3360 600 0 0 {name=NNOP2 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 3340 600 0 0 {name=l455 lab=yp}
C {lab_pin.sym} 3380 570 0 1 {name=l456 lab=zp}
C {lab_pin.sym} 3380 630 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 3380 600 0 1 {name=l458 lab=vss}
C {asap7/pfet.sym} 3360 750 0 0 {name=NPON2 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 3340 750 0 0 {name=l459 lab=yn}
C {lab_pin.sym} 3380 720 0 1 {name=l460 lab=zn}
C {lab_pin.sym} 3380 780 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 3380 750 0 1 {name=l462 lab=vdd}
C {asap7/nfet.sym} 3360 900 0 0 {name=NNON2 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 3340 900 0 0 {name=l463 lab=yn}
C {lab_pin.sym} 3380 870 0 1 {name=l464 lab=zn}
C {lab_pin.sym} 3380 930 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 3380 900 0 1 {name=l466 lab=vss}
C {asap7/pfet.sym} 3360 1050 0 0 {name=NPOXP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3340 1050 0 0 {name=l467 lab=zp}
C {lab_pin.sym} 3380 1020 0 1 {name=l468 lab=zn}
C {lab_pin.sym} 3380 1080 0 1 {name=l469 lab=vdd}
C {lab_pin.sym} 3380 1050 0 1 {name=l470 lab=vdd}
T {1 fin: cross coupling after the second stage} 3470 1040 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 3360 1200 0 0 {name=NNOXP model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3340 1200 0 0 {name=l471 lab=zp}
C {lab_pin.sym} 3380 1170 0 1 {name=l472 lab=zn}
C {lab_pin.sym} 3380 1230 0 1 {name=l473 lab=vss}
C {lab_pin.sym} 3380 1200 0 1 {name=l474 lab=vss}
C {asap7/pfet.sym} 3360 1350 0 0 {name=NPOXN model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3340 1350 0 0 {name=l475 lab=zn}
C {lab_pin.sym} 3380 1320 0 1 {name=l476 lab=zp}
C {lab_pin.sym} 3380 1380 0 1 {name=l477 lab=vdd}
C {lab_pin.sym} 3380 1350 0 1 {name=l478 lab=vdd}
C {asap7/nfet.sym} 3360 1500 0 0 {name=NNOXN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3340 1500 0 0 {name=l479 lab=zn}
C {lab_pin.sym} 3380 1470 0 1 {name=l480 lab=zp}
C {lab_pin.sym} 3380 1530 0 1 {name=l481 lab=vss}
C {lab_pin.sym} 3380 1500 0 1 {name=l482 lab=vss}
C {asap7/pfet.sym} 3360 1650 0 0 {name=NPOP3 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 3340 1650 0 0 {name=l483 lab=zp}
C {lab_pin.sym} 3380 1620 0 1 {name=l484 lab=ck}
C {lab_pin.sym} 3380 1680 0 1 {name=l485 lab=vdd}
C {lab_pin.sym} 3380 1650 0 1 {name=l486 lab=vdd}
C {asap7/nfet.sym} 3360 1800 0 0 {name=NNOP3 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 3340 1800 0 0 {name=l487 lab=zp}
C {lab_pin.sym} 3380 1770 0 1 {name=l488 lab=ck}
C {lab_pin.sym} 3380 1830 0 1 {name=l489 lab=vss}
C {lab_pin.sym} 3380 1800 0 1 {name=l490 lab=vss}
C {asap7/pfet.sym} 3360 1950 0 0 {name=NPON3 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 3340 1950 0 0 {name=l491 lab=zn}
C {lab_pin.sym} 3380 1920 0 1 {name=l492 lab=ckb}
C {lab_pin.sym} 3380 1980 0 1 {name=l493 lab=vdd}
C {lab_pin.sym} 3380 1950 0 1 {name=l494 lab=vdd}
C {asap7/nfet.sym} 3360 2100 0 0 {name=NNON3 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 3340 2100 0 0 {name=l495 lab=zn}
C {lab_pin.sym} 3380 2070 0 1 {name=l496 lab=ckb}
C {lab_pin.sym} 3380 2130 0 1 {name=l497 lab=vss}
C {lab_pin.sym} 3380 2100 0 1 {name=l498 lab=vss}

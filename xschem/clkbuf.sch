v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch  CML to CMOS clock receivers and drivers} -200 -400 0 0 0.4 0.4 {}
T {AC coupled inverter receivers biased at the trip point of a replica inverter} -200 -360 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ckip}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=ckin}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ckqp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=ckqn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=ci}
C {opin.sym} -400 -150 0 0 {name=p6 lab=cib}
C {opin.sym} -400 -120 0 0 {name=p7 lab=cq}
C {opin.sym} -400 -90 0 0 {name=p8 lab=cqb}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
T {trip point reference} -60 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=NPREP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=vtrip}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=vtrip}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {1 fin each: shorted, same ratio as the first stage} 110 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NNREP model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=vtrip}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vtrip}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {asap7/cap.sym} 0 150 0 0 {name=CREP value=20f}
C {lab_pin.sym} 0 120 0 0 {name=l9 lab=vtrip}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=vss}
T {20f holds vtrip against coupled edges} 110 140 0 0 0.18 0.18 {}
T {I receiver} 360 -260 0 0 0.3 0.3 {}
C {asap7/cap.sym} 420 -150 0 0 {name=CIP value=10f}
C {lab_pin.sym} 420 -180 0 0 {name=l11 lab=ckip}
C {lab_pin.sym} 420 -120 0 0 {name=l12 lab=xip}
T {10f: 0.9 of the swing reaches the gate} 530 -160 0 0 0.18 0.18 {}
C {asap7/cap.sym} 420 0 0 0 {name=CIN value=10f}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=ckin}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=xin}
C {asap7/res.sym} 420 150 0 0 {name=RIP value=30k}
C {lab_pin.sym} 420 120 0 0 {name=l15 lab=xip}
C {lab_pin.sym} 420 180 0 0 {name=l16 lab=vtrip}
T {30k: time constant about 0.3 ns} 530 140 0 0 0.18 0.18 {}
C {asap7/res.sym} 420 300 0 0 {name=RIN value=30k}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=xin}
C {lab_pin.sym} 420 330 0 0 {name=l18 lab=vtrip}
C {asap7/pfet.sym} 420 450 0 0 {name=NPIP1 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 400 450 0 0 {name=l19 lab=xip}
C {lab_pin.sym} 440 420 0 1 {name=l20 lab=aip}
C {lab_pin.sym} 440 480 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 440 450 0 1 {name=l22 lab=vdd}
T {3 fins: fanout 4 into the driver} 530 440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 420 600 0 0 {name=NNIP1 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 400 600 0 0 {name=l23 lab=xip}
C {lab_pin.sym} 440 570 0 1 {name=l24 lab=aip}
C {lab_pin.sym} 440 630 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l26 lab=vss}
C {asap7/pfet.sym} 420 750 0 0 {name=NPIN1 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 400 750 0 0 {name=l27 lab=xin}
C {lab_pin.sym} 440 720 0 1 {name=l28 lab=ain}
C {lab_pin.sym} 440 780 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 750 0 1 {name=l30 lab=vdd}
C {asap7/nfet.sym} 420 900 0 0 {name=NNIN1 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 400 900 0 0 {name=l31 lab=xin}
C {lab_pin.sym} 440 870 0 1 {name=l32 lab=ain}
C {lab_pin.sym} 440 930 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l34 lab=vss}
T {I driver} 780 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 840 -150 0 0 {name=NPIXP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 820 -150 0 0 {name=l35 lab=aip}
C {lab_pin.sym} 860 -180 0 1 {name=l36 lab=ain}
C {lab_pin.sym} 860 -120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 860 -150 0 1 {name=l38 lab=vdd}
T {1 fin: weak cross coupling aligns the pair} 950 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 840 0 0 0 {name=NNIXP model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 820 0 0 0 {name=l39 lab=aip}
C {lab_pin.sym} 860 -30 0 1 {name=l40 lab=ain}
C {lab_pin.sym} 860 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l42 lab=vss}
C {asap7/pfet.sym} 840 150 0 0 {name=NPIXN model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 820 150 0 0 {name=l43 lab=ain}
C {lab_pin.sym} 860 120 0 1 {name=l44 lab=aip}
C {lab_pin.sym} 860 180 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 860 150 0 1 {name=l46 lab=vdd}
C {asap7/nfet.sym} 840 300 0 0 {name=NNIXN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 820 300 0 0 {name=l47 lab=ain}
C {lab_pin.sym} 860 270 0 1 {name=l48 lab=aip}
C {lab_pin.sym} 860 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l50 lab=vss}
C {asap7/pfet.sym} 840 450 0 0 {name=NPIP2 model=pmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l51 lab=aip}
C {lab_pin.sym} 860 420 0 1 {name=l52 lab=ci}
C {lab_pin.sym} 860 480 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 860 450 0 1 {name=l54 lab=vdd}
T {12 fins: 10 to 12 ps edges into 10 fF} 950 440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 840 600 0 0 {name=NNIP2 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 820 600 0 0 {name=l55 lab=aip}
C {lab_pin.sym} 860 570 0 1 {name=l56 lab=ci}
C {lab_pin.sym} 860 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l58 lab=vss}
C {asap7/pfet.sym} 840 750 0 0 {name=NPIN2 model=pmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 820 750 0 0 {name=l59 lab=ain}
C {lab_pin.sym} 860 720 0 1 {name=l60 lab=cib}
C {lab_pin.sym} 860 780 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 860 750 0 1 {name=l62 lab=vdd}
C {asap7/nfet.sym} 840 900 0 0 {name=NNIN2 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 820 900 0 0 {name=l63 lab=ain}
C {lab_pin.sym} 860 870 0 1 {name=l64 lab=cib}
C {lab_pin.sym} 860 930 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 860 900 0 1 {name=l66 lab=vss}
T {Q receiver} 1200 -260 0 0 0.3 0.3 {}
C {asap7/cap.sym} 1260 -150 0 0 {name=CQP value=10f}
C {lab_pin.sym} 1260 -180 0 0 {name=l67 lab=ckqp}
C {lab_pin.sym} 1260 -120 0 0 {name=l68 lab=xqp}
T {10f: 0.9 of the swing reaches the gate} 1370 -160 0 0 0.18 0.18 {}
C {asap7/cap.sym} 1260 0 0 0 {name=CQN value=10f}
C {lab_pin.sym} 1260 -30 0 0 {name=l69 lab=ckqn}
C {lab_pin.sym} 1260 30 0 0 {name=l70 lab=xqn}
C {asap7/res.sym} 1260 150 0 0 {name=RQP value=30k}
C {lab_pin.sym} 1260 120 0 0 {name=l71 lab=xqp}
C {lab_pin.sym} 1260 180 0 0 {name=l72 lab=vtrip}
T {30k: time constant about 0.3 ns} 1370 140 0 0 0.18 0.18 {}
C {asap7/res.sym} 1260 300 0 0 {name=RQN value=30k}
C {lab_pin.sym} 1260 270 0 0 {name=l73 lab=xqn}
C {lab_pin.sym} 1260 330 0 0 {name=l74 lab=vtrip}
C {asap7/pfet.sym} 1260 450 0 0 {name=NPQP1 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 1240 450 0 0 {name=l75 lab=xqp}
C {lab_pin.sym} 1280 420 0 1 {name=l76 lab=aqp}
C {lab_pin.sym} 1280 480 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 450 0 1 {name=l78 lab=vdd}
T {3 fins: fanout 4 into the driver} 1370 440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1260 600 0 0 {name=NNQP1 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 1240 600 0 0 {name=l79 lab=xqp}
C {lab_pin.sym} 1280 570 0 1 {name=l80 lab=aqp}
C {lab_pin.sym} 1280 630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l82 lab=vss}
C {asap7/pfet.sym} 1260 750 0 0 {name=NPQN1 model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 1240 750 0 0 {name=l83 lab=xqn}
C {lab_pin.sym} 1280 720 0 1 {name=l84 lab=aqn}
C {lab_pin.sym} 1280 780 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1280 750 0 1 {name=l86 lab=vdd}
C {asap7/nfet.sym} 1260 900 0 0 {name=NNQN1 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 1240 900 0 0 {name=l87 lab=xqn}
C {lab_pin.sym} 1280 870 0 1 {name=l88 lab=aqn}
C {lab_pin.sym} 1280 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l90 lab=vss}
T {Q driver} 1620 -260 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1680 -150 0 0 {name=NPQXP model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1660 -150 0 0 {name=l91 lab=aqp}
C {lab_pin.sym} 1700 -180 0 1 {name=l92 lab=aqn}
C {lab_pin.sym} 1700 -120 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1700 -150 0 1 {name=l94 lab=vdd}
T {1 fin: weak cross coupling aligns the pair} 1790 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1680 0 0 0 {name=NNQXP model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1660 0 0 0 {name=l95 lab=aqp}
C {lab_pin.sym} 1700 -30 0 1 {name=l96 lab=aqn}
C {lab_pin.sym} 1700 30 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l98 lab=vss}
C {asap7/pfet.sym} 1680 150 0 0 {name=NPQXN model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1660 150 0 0 {name=l99 lab=aqn}
C {lab_pin.sym} 1700 120 0 1 {name=l100 lab=aqp}
C {lab_pin.sym} 1700 180 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1700 150 0 1 {name=l102 lab=vdd}
C {asap7/nfet.sym} 1680 300 0 0 {name=NNQXN model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1660 300 0 0 {name=l103 lab=aqn}
C {lab_pin.sym} 1700 270 0 1 {name=l104 lab=aqp}
C {lab_pin.sym} 1700 330 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=l106 lab=vss}
C {asap7/pfet.sym} 1680 450 0 0 {name=NPQP2 model=pmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 1660 450 0 0 {name=l107 lab=aqp}
C {lab_pin.sym} 1700 420 0 1 {name=l108 lab=cq}
C {lab_pin.sym} 1700 480 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1700 450 0 1 {name=l110 lab=vdd}
T {12 fins: 10 to 12 ps edges into 10 fF} 1790 440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1680 600 0 0 {name=NNQP2 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 1660 600 0 0 {name=l111 lab=aqp}
C {lab_pin.sym} 1700 570 0 1 {name=l112 lab=cq}
C {lab_pin.sym} 1700 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1700 600 0 1 {name=l114 lab=vss}
C {asap7/pfet.sym} 1680 750 0 0 {name=NPQN2 model=pmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 1660 750 0 0 {name=l115 lab=aqn}
C {lab_pin.sym} 1700 720 0 1 {name=l116 lab=cqb}
C {lab_pin.sym} 1700 780 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1700 750 0 1 {name=l118 lab=vdd}
C {asap7/nfet.sym} 1680 900 0 0 {name=NNQN2 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 1660 900 0 0 {name=l119 lab=aqn}
C {lab_pin.sym} 1700 870 0 1 {name=l120 lab=cqb}
C {lab_pin.sym} 1700 930 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1700 900 0 1 {name=l122 lab=vss}
C {asap7/cap.sym} 1680 1050 0 0 {name=CQD value=5f}
C {lab_pin.sym} 1680 1020 0 0 {name=l123 lab=cq}
C {lab_pin.sym} 1680 1080 0 0 {name=l124 lab=vss}
T {5f dummy: slicers and divider load I only} 1790 1040 0 0 0.18 0.18 {}
C {asap7/cap.sym} 1680 1200 0 0 {name=CQBD value=5f}
C {lab_pin.sym} 1680 1170 0 0 {name=l125 lab=cqb}
C {lab_pin.sym} 1680 1230 0 0 {name=l126 lab=vss}

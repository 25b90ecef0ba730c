v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch  divide by 2 and 4 from I with synchronous reset} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=ci}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=cib}
C {opin.sym} -200 -240 0 0 {name=p3 lab=ck3g}
C {opin.sym} -200 -210 0 0 {name=p4 lab=ck1g5}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=rstb}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vss}
T {rstb is taken on the rising edge of cib. ck3g toggles on every rising edge of ci after that,} -200 -60 0 0 0.2 0.2 {}
T {ck1g5 on each one where ck3g falls, so ck1g5 first falls on the fourth} -200 -35 0 0 0.2 0.2 {}
T {reset taken half a period away from the counting edge} 0 120 0 0 0.25 0.25 {}
C {divider_dff.sym} 0 200 0 0 {name=xr}
C {lab_pin.sym} -80 180 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} -80 220 0 0 {name=l2 lab=cib}
C {lab_pin.sym} 80 180 0 1 {name=l3 lab=rs}
C {lab_pin.sym} 0 140 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l5 lab=vss}
T {counter: ck3g is not q0, ck1g5 is not q1, both held low in reset} 0 420 0 0 0.25 0.25 {}
C {divider_dff.sym} 0 500 0 0 {name=xq0}
C {lab_pin.sym} -80 480 0 0 {name=l6 lab=n0}
C {lab_pin.sym} -80 520 0 0 {name=l7 lab=ci}
C {lab_pin.sym} 80 480 0 1 {name=l8 lab=q0}
C {lab_pin.sym} 0 440 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 560 0 0 {name=l10 lab=vss}
C {divider_dff.sym} 250 500 0 0 {name=xq1}
C {lab_pin.sym} 170 480 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 170 520 0 0 {name=l12 lab=ci}
C {lab_pin.sym} 330 480 0 1 {name=l13 lab=q1}
C {lab_pin.sym} 250 440 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 250 560 0 0 {name=l15 lab=vss}
C {asap7/pfet.sym} 500 440 0 0 {name=N1 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 480 440 0 0 {name=l16 lab=rs}
C {lab_pin.sym} 520 410 0 1 {name=l17 lab=n0}
C {lab_pin.sym} 520 440 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 470 0 1 {name=l19 lab=vdd}
C {asap7/pfet.sym} 700 440 0 0 {name=N2 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 680 440 0 0 {name=l20 lab=q0}
C {lab_pin.sym} 720 410 0 1 {name=l21 lab=n0}
C {lab_pin.sym} 720 440 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 470 0 1 {name=l23 lab=vdd}
C {asap7/nfet.sym} 500 560 0 0 {name=N3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 480 560 0 0 {name=l24 lab=rs}
C {lab_pin.sym} 520 530 0 1 {name=l25 lab=n0}
C {lab_pin.sym} 520 560 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 590 0 1 {name=l27 lab=m0}
C {asap7/nfet.sym} 500 660 0 0 {name=N4 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 480 660 0 0 {name=l28 lab=q0}
C {lab_pin.sym} 520 630 0 1 {name=l29 lab=m0}
C {lab_pin.sym} 520 660 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 520 690 0 1 {name=l31 lab=vss}
C {asap7/nfet.sym} 900 440 0 0 {name=N5 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 880 440 0 0 {name=l32 lab=q1}
C {lab_pin.sym} 920 410 0 1 {name=l33 lab=x}
C {lab_pin.sym} 920 440 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 470 0 1 {name=l35 lab=ck3g}
C {asap7/pfet.sym} 900 560 0 0 {name=N6 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 880 560 0 0 {name=l36 lab=ck1g5}
C {lab_pin.sym} 920 530 0 1 {name=l37 lab=x}
C {lab_pin.sym} 920 560 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 590 0 1 {name=l39 lab=ck3g}
C {asap7/nfet.sym} 1100 440 0 0 {name=N7 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1080 440 0 0 {name=l40 lab=ck1g5}
C {lab_pin.sym} 1120 410 0 1 {name=l41 lab=x}
C {lab_pin.sym} 1120 440 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1120 470 0 1 {name=l43 lab=q0}
C {asap7/pfet.sym} 1100 560 0 0 {name=N8 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1080 560 0 0 {name=l44 lab=q1}
C {lab_pin.sym} 1120 530 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1120 560 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1120 590 0 1 {name=l47 lab=q0}
C {asap7/pfet.sym} 1300 440 0 0 {name=N9 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 440 0 0 {name=l48 lab=rs}
C {lab_pin.sym} 1320 410 0 1 {name=l49 lab=n1}
C {lab_pin.sym} 1320 440 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1320 470 0 1 {name=l51 lab=vdd}
C {asap7/pfet.sym} 1500 440 0 0 {name=N10 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1480 440 0 0 {name=l52 lab=x}
C {lab_pin.sym} 1520 410 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 1520 440 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1520 470 0 1 {name=l55 lab=vdd}
C {asap7/nfet.sym} 1300 560 0 0 {name=N11 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 560 0 0 {name=l56 lab=rs}
C {lab_pin.sym} 1320 530 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 1320 560 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1320 590 0 1 {name=l59 lab=m1}
C {asap7/nfet.sym} 1300 660 0 0 {name=N12 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 660 0 0 {name=l60 lab=x}
C {lab_pin.sym} 1320 630 0 1 {name=l61 lab=m1}
C {lab_pin.sym} 1320 660 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1320 690 0 1 {name=l63 lab=vss}
T {output drivers} 0 820 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 900 0 0 {name=N13 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=q0}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=ck3g}
C {lab_pin.sym} 20 900 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=vdd}
T {4 fins: two deserialisers and 1 fF} 60 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N14 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -20 1000 0 0 {name=l68 lab=q0}
C {lab_pin.sym} 20 970 0 1 {name=l69 lab=ck3g}
C {lab_pin.sym} 20 1000 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l71 lab=vss}
C {asap7/pfet.sym} 300 900 0 0 {name=N15 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 280 900 0 0 {name=l72 lab=q1}
C {lab_pin.sym} 320 870 0 1 {name=l73 lab=ck1g5}
C {lab_pin.sym} 320 900 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l75 lab=vdd}
T {6 fins: two deserialisers, logic and 1 fF} 360 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1000 0 0 {name=N16 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 280 1000 0 0 {name=l76 lab=q1}
C {lab_pin.sym} 320 970 0 1 {name=l77 lab=ck1g5}
C {lab_pin.sym} 320 1000 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 320 1030 0 1 {name=l79 lab=vss}

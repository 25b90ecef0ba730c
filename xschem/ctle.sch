v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================} -400 -760 0 0 0.3 0.3 {}
T {ctle.sch  source-degenerated CTLE with capacitor bank} -400 -730 0 0 0.4 0.4 {}
T {========================================================================} -400 -690 0 0 0.3 0.3 {}
T {Split tails mirrored from vbn, RS between the sources, 4-bit binary capacitor bank to vss on each source.} -400 -650 0 0 0.25 0.25 {}
T {PMOS bleed lets the load resistors run at 0.2 V drop with twice the resistance, held by the common-mode loop.} -400 -620 0 0 0.25 0.25 {}
T {code 15 gives the most peaking at 6 GHz. The drain of the inp device is outn, so the stage does not invert.} -400 -590 0 0 0.25 0.25 {}
C {ipin.sym} -400 -520 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -490 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -460 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -430 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=code[3:0]}
C {ipin.sym} -400 -370 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p8 lab=vss}
T {input pair and tails} 0 -560 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 -450 0 0 {name=N1 model=nmos_slvt nfin=120 l=20n}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vss}
T {120 fins: 4 uA a fin for low Vgs at +125 mV swing} 40 -410 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 -450 0 0 {name=N2 model=nmos_slvt nfin=120 l=20n}
C {lab_pin.sym} 320 -480 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 -450 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 -420 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 320 -450 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 0 -250 0 0 {name=N3 model=nmos_lvt nfin=100 l=20n}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=sp}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 -220 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vss}
T {100 fins: 0.5 mA tail at 5 uA a fin} 40 -210 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 -250 0 0 {name=N4 model=nmos_lvt nfin=100 l=20n}
C {lab_pin.sym} 320 -280 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 320 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=vss}
C {asap7/res.sym} 600 -450 0 0 {name=R1 value=1.4k}
C {lab_pin.sym} 600 -480 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 600 -420 0 0 {name=l18 lab=sn}
T {RS: 8 dB of peaking at 6 GHz with the passives 15% low} 640 -410 0 0 0.18 0.18 {}
T {loads and bleed} 900 -560 0 0 0.3 0.3 {}
C {asap7/res.sym} 900 -450 0 0 {name=R2 value=800}
C {lab_pin.sym} 900 -480 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 900 -420 0 0 {name=l20 lab=outp}
T {0.25 mA at 0.2 V drop} 940 -410 0 0 0.18 0.18 {}
C {asap7/res.sym} 1100 -450 0 0 {name=R3 value=800}
C {lab_pin.sym} 1100 -480 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1100 -420 0 0 {name=l22 lab=outn}
C {asap7/pfet.sym} 900 -250 0 0 {name=N5 model=pmos_lvt nfin=500 l=20n}
C {lab_pin.sym} 920 -280 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 880 -250 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 920 -220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -250 0 1 {name=l26 lab=vdd}
T {500 fins: 0.5 uA a fin keeps vdsat low at ss_hot} 940 -210 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 1200 -250 0 0 {name=N6 model=pmos_lvt nfin=500 l=20n}
C {lab_pin.sym} 1220 -280 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1180 -250 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 1220 -220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 -250 0 1 {name=l30 lab=vdd}
T {capacitor bank} 0 -60 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 50 0 0 {name=C1 value=14f}
C {lab_pin.sym} 0 20 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 0 80 0 0 {name=l32 lab=bank_p0}
T {14 fF unit, binary} 40 90 0 0 0.18 0.18 {}
C {asap7/nfet.sym} -20 200 0 0 {name=N7 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 0 170 0 1 {name=l33 lab=bank_p0}
C {lab_pin.sym} -40 200 0 0 {name=l34 lab=code[0]}
C {lab_pin.sym} 0 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 0 200 0 1 {name=l36 lab=vss}
T {12 fins a unit: switch well below the cap impedance at 6 GHz} 20 240 0 0 0.18 0.18 {}
C {asap7/cap.sym} 150 50 0 0 {name=C2 value=14f}
C {lab_pin.sym} 150 20 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 150 80 0 0 {name=l38 lab=bank_n0}
C {asap7/nfet.sym} 130 200 0 0 {name=N8 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 150 170 0 1 {name=l39 lab=bank_n0}
C {lab_pin.sym} 110 200 0 0 {name=l40 lab=code[0]}
C {lab_pin.sym} 150 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 150 200 0 1 {name=l42 lab=vss}
C {asap7/cap.sym} 350 50 0 0 {name=C3 value=28f}
C {lab_pin.sym} 350 20 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 350 80 0 0 {name=l44 lab=bank_p1}
C {asap7/nfet.sym} 330 200 0 0 {name=N9 model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 350 170 0 1 {name=l45 lab=bank_p1}
C {lab_pin.sym} 310 200 0 0 {name=l46 lab=code[1]}
C {lab_pin.sym} 350 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 350 200 0 1 {name=l48 lab=vss}
C {asap7/cap.sym} 500 50 0 0 {name=C4 value=28f}
C {lab_pin.sym} 500 20 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 500 80 0 0 {name=l50 lab=bank_n1}
C {asap7/nfet.sym} 480 200 0 0 {name=N10 model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 500 170 0 1 {name=l51 lab=bank_n1}
C {lab_pin.sym} 460 200 0 0 {name=l52 lab=code[1]}
C {lab_pin.sym} 500 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l54 lab=vss}
C {asap7/cap.sym} 700 50 0 0 {name=C5 value=56f}
C {lab_pin.sym} 700 20 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 700 80 0 0 {name=l56 lab=bank_p2}
C {asap7/nfet.sym} 680 200 0 0 {name=N11 model=nmos_slvt nfin=48 l=20n}
C {lab_pin.sym} 700 170 0 1 {name=l57 lab=bank_p2}
C {lab_pin.sym} 660 200 0 0 {name=l58 lab=code[2]}
C {lab_pin.sym} 700 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l60 lab=vss}
C {asap7/cap.sym} 850 50 0 0 {name=C6 value=56f}
C {lab_pin.sym} 850 20 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 850 80 0 0 {name=l62 lab=bank_n2}
C {asap7/nfet.sym} 830 200 0 0 {name=N12 model=nmos_slvt nfin=48 l=20n}
C {lab_pin.sym} 850 170 0 1 {name=l63 lab=bank_n2}
C {lab_pin.sym} 810 200 0 0 {name=l64 lab=code[2]}
C {lab_pin.sym} 850 230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 850 200 0 1 {name=l66 lab=vss}
C {asap7/cap.sym} 1050 50 0 0 {name=C7 value=112f}
C {lab_pin.sym} 1050 20 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 1050 80 0 0 {name=l68 lab=bank_p3}
C {asap7/nfet.sym} 1030 200 0 0 {name=N13 model=nmos_slvt nfin=96 l=20n}
C {lab_pin.sym} 1050 170 0 1 {name=l69 lab=bank_p3}
C {lab_pin.sym} 1010 200 0 0 {name=l70 lab=code[3]}
C {lab_pin.sym} 1050 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1050 200 0 1 {name=l72 lab=vss}
C {asap7/cap.sym} 1200 50 0 0 {name=C8 value=112f}
C {lab_pin.sym} 1200 20 0 0 {name=l73 lab=sn}
C {lab_pin.sym} 1200 80 0 0 {name=l74 lab=bank_n3}
C {asap7/nfet.sym} 1180 200 0 0 {name=N14 model=nmos_slvt nfin=96 l=20n}
C {lab_pin.sym} 1200 170 0 1 {name=l75 lab=bank_n3}
C {lab_pin.sym} 1160 200 0 0 {name=l76 lab=code[3]}
C {lab_pin.sym} 1200 230 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1200 200 0 1 {name=l78 lab=vss}
T {common-mode loop} 0 360 0 0 0.3 0.3 {}
C {asap7/res.sym} 0 450 0 0 {name=R4 value=40k}
C {lab_pin.sym} 0 420 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 0 480 0 0 {name=l80 lab=ocm}
T {sense, far above the load} 40 490 0 0 0.18 0.18 {}
C {asap7/res.sym} 200 450 0 0 {name=R5 value=40k}
C {lab_pin.sym} 200 420 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 200 480 0 0 {name=l82 lab=ocm}
C {asap7/res.sym} 400 450 0 0 {name=R6 value=20k}
C {lab_pin.sym} 400 420 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 400 480 0 0 {name=l84 lab=cref}
T {cref = 5/7 vdd, 0.50 V at tt} 440 490 0 0 0.18 0.18 {}
C {asap7/res.sym} 600 450 0 0 {name=R7 value=50k}
C {lab_pin.sym} 600 420 0 0 {name=l85 lab=cref}
C {lab_pin.sym} 600 480 0 0 {name=l86 lab=vss}
C {asap7/nfet.sym} 0 700 0 0 {name=N15 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l87 lab=cmfb_x}
C {lab_pin.sym} -20 700 0 0 {name=l88 lab=ocm}
C {lab_pin.sym} 20 730 0 1 {name=l89 lab=cmfb_tail}
C {lab_pin.sym} 20 700 0 1 {name=l90 lab=vss}
T {error pair} 40 740 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 700 0 0 {name=N16 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 320 670 0 1 {name=l91 lab=vbp}
C {lab_pin.sym} 280 700 0 0 {name=l92 lab=cref}
C {lab_pin.sym} 320 730 0 1 {name=l93 lab=cmfb_tail}
C {lab_pin.sym} 320 700 0 1 {name=l94 lab=vss}
C {asap7/pfet.sym} 0 900 0 0 {name=N17 model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 20 870 0 1 {name=l95 lab=cmfb_x}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=cmfb_x}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l98 lab=vdd}
T {32 fins: low vdsat, N18 sits at the bleed Vsg} 40 940 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 900 0 0 {name=N18 model=pmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 320 870 0 1 {name=l99 lab=vbp}
C {lab_pin.sym} 280 900 0 0 {name=l100 lab=cmfb_x}
C {lab_pin.sym} 320 930 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 320 900 0 1 {name=l102 lab=vdd}
C {asap7/nfet.sym} 600 700 0 0 {name=N19 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 620 670 0 1 {name=l103 lab=cmfb_tail}
C {lab_pin.sym} 580 700 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 620 730 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l106 lab=vss}
T {20 uA} 640 740 0 0 0.18 0.18 {}
C {asap7/cap.sym} 700 900 0 0 {name=C9 value=50f}
C {lab_pin.sym} 700 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 700 930 0 0 {name=l108 lab=vbp}
T {dominant pole of the loop} 740 940 0 0 0.18 0.18 {}

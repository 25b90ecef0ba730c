v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer.sch  current-mode summer with two DFE taps} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -660 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -630 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=d1p}
C {ipin.sym} -400 -570 0 0 {name=p4 lab=d1n}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=d2p}
C {ipin.sym} -400 -510 0 0 {name=p6 lab=d2n}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=tap1[5:0]}
C {ipin.sym} -400 -450 0 0 {name=p8 lab=tap2[5:0]}
C {opin.sym} -400 -420 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -390 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 -330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p13 lab=vss}
T {load} 0 -690 0 0 0.3 0.3 {}
C {asap7/res.sym} 0 -620 0 0 {name=R1 value=1900}
C {lab_pin.sym} 0 -650 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -590 0 0 {name=l2 lab=outp}
T {0.77 mV a DAC step, 0.585 V common mode at tt} 15 -608 0 0 0.15 0.15 {}
C {asap7/res.sym} 150 -620 0 0 {name=R2 value=1900}
C {lab_pin.sym} 150 -650 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 150 -590 0 0 {name=l4 lab=outn}
T {main pair, source degenerated} 0 -490 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 -420 0 0 {name=Nmain_p model=nmos_slvt nfin=16 l=20n extra=delvtrand=dvtp}
C {lab_pin.sym} -20 -420 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 20 -450 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 20 -390 0 1 {name=l7 lab=tail_p}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=vss}
T {3 uA a fin keeps the sources high for the tails} 25 -400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 -420 0 0 {name=Nmain_n model=nmos_slvt nfin=16 l=20n extra=delvtrand=dvtn}
C {lab_pin.sym} 130 -420 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 170 -450 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 170 -390 0 1 {name=l11 lab=tail_n}
C {lab_pin.sym} 170 -420 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 0 -300 0 0 {name=Ntail_p model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 -330 0 1 {name=l14 lab=tail_p}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vss}
T {10 fins: 49 uA a side keeps 250 mV linear at ff_cold} 25 -250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 -300 0 0 {name=Ntail_n model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 130 -300 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 170 -330 0 1 {name=l18 lab=tail_n}
C {lab_pin.sym} 170 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 170 -300 0 1 {name=l20 lab=vss}
C {asap7/res.sym} 300 -420 0 0 {name=Rdegen value=5000}
C {lab_pin.sym} 300 -450 0 0 {name=l21 lab=tail_p}
C {lab_pin.sym} 300 -390 0 0 {name=l22 lab=tail_n}
T {gain 0.52, 0.4 dB loss at 250 mV at tt} 315 -408 0 0 0.15 0.15 {}
T {dump pair} 450 -370 0 0 0.3 0.3 {}
T {DAC current not steered to a tap pair flows here, so the load current and common mode do not move with the codes} 450 -350 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 450 -300 0 0 {name=Ndump_p model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 430 -300 0 0 {name=l23 lab=dump_gate}
C {lab_pin.sym} 470 -330 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 470 -270 0 1 {name=l25 lab=dump}
C {lab_pin.sym} 470 -300 0 1 {name=l26 lab=vss}
T {2 uA a fin at codes 0} 475 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 -300 0 0 {name=Ndump_n model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 580 -300 0 0 {name=l27 lab=dump_gate}
C {lab_pin.sym} 620 -330 0 1 {name=l28 lab=outn}
C {lab_pin.sym} 620 -270 0 1 {name=l29 lab=dump}
C {lab_pin.sym} 620 -300 0 1 {name=l30 lab=vss}
C {asap7/res.sym} 750 -360 0 0 {name=R5 value=35000}
C {lab_pin.sym} 750 -390 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 750 -330 0 0 {name=l32 lab=dump_gate}
C {asap7/res.sym} 750 -280 0 0 {name=R6 value=65000}
C {lab_pin.sym} 750 -310 0 0 {name=l33 lab=dump_gate}
C {lab_pin.sym} 750 -250 0 0 {name=l34 lab=vss}
T {gate at 0.65 vdd parts the headroom between the dump pair and the DAC units} 770 -320 0 0 0.15 0.15 {}
T {tap 1 pairs} 0 -70 0 0 0.3 0.3 {}
T {pair a serves sign 0 and pair b sign 1, so their gate to drain feedthrough cancels} 0 -50 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ntap1_a_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=d1p}
C {lab_pin.sym} 20 -30 0 1 {name=l36 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l37 lab=tap1_a}
C {lab_pin.sym} 20 0 0 1 {name=l38 lab=vss}
T {5 fins: 0.36 fF on each data input} 25 20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 0 0 0 {name=Ntap1_a_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 130 0 0 0 {name=l39 lab=d1n}
C {lab_pin.sym} 170 -30 0 1 {name=l40 lab=outn}
C {lab_pin.sym} 170 30 0 1 {name=l41 lab=tap1_a}
C {lab_pin.sym} 170 0 0 1 {name=l42 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=Ntap1_b_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 280 0 0 0 {name=l43 lab=d1p}
C {lab_pin.sym} 320 -30 0 1 {name=l44 lab=outn}
C {lab_pin.sym} 320 30 0 1 {name=l45 lab=tap1_b}
C {lab_pin.sym} 320 0 0 1 {name=l46 lab=vss}
C {asap7/nfet.sym} 450 0 0 0 {name=Ntap1_b_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 430 0 0 0 {name=l47 lab=d1n}
C {lab_pin.sym} 470 -30 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 470 30 0 1 {name=l49 lab=tap1_b}
C {lab_pin.sym} 470 0 0 1 {name=l50 lab=vss}
T {tap 1 DAC: binary units from dac_gate into one bank, sign switches shared by the bank} 0 130 0 0 0.3 0.3 {}
T {each unit goes to the bank or the dump pair, and the bank to pair a (sign 0) or pair b (sign 1)} 0 160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 250 0 0 {name=Ntap1_sign_a model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -20 250 0 0 {name=l51 lab=tap1_sbar}
C {lab_pin.sym} 20 220 0 1 {name=l52 lab=tap1_a}
C {lab_pin.sym} 20 280 0 1 {name=l53 lab=tap1_bank}
C {lab_pin.sym} 20 250 0 1 {name=l54 lab=vss}
T {4 fins: a small tap source node recovers fast after a d1 edge} 25 270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 250 0 0 {name=Ntap1_sign_b model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 130 250 0 0 {name=l55 lab=tap1[5]}
C {lab_pin.sym} 170 220 0 1 {name=l56 lab=tap1_b}
C {lab_pin.sym} 170 280 0 1 {name=l57 lab=tap1_bank}
C {lab_pin.sym} 170 250 0 1 {name=l58 lab=vss}
C {asap7/pfet.sym} 300 250 0 0 {name=Ntap1_invs_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 250 0 0 {name=l59 lab=tap1[5]}
C {lab_pin.sym} 320 220 0 1 {name=l60 lab=tap1_sbar}
C {lab_pin.sym} 320 280 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 250 0 1 {name=l62 lab=vdd}
C {asap7/nfet.sym} 300 330 0 0 {name=Ntap1_invs_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 330 0 0 {name=l63 lab=tap1[5]}
C {lab_pin.sym} 320 300 0 1 {name=l64 lab=tap1_sbar}
C {lab_pin.sym} 320 360 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l66 lab=vss}
T {static gate drive, 1 fin} 325 270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 450 400 0 0 {name=Ntap1_bit0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 430 400 0 0 {name=l67 lab=tap1[0]}
C {lab_pin.sym} 470 370 0 1 {name=l68 lab=tap1_bank}
C {lab_pin.sym} 470 430 0 1 {name=l69 lab=tap1_c0}
C {lab_pin.sym} 470 400 0 1 {name=l70 lab=vss}
C {asap7/nfet.sym} 600 400 0 0 {name=Ntap1_dump0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 400 0 0 {name=l71 lab=tap1_bar0}
C {lab_pin.sym} 620 370 0 1 {name=l72 lab=dump}
C {lab_pin.sym} 620 430 0 1 {name=l73 lab=tap1_c0}
C {lab_pin.sym} 620 400 0 1 {name=l74 lab=vss}
C {asap7/nfet.sym} 600 520 0 0 {name=Ntap1_unit0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 580 520 0 0 {name=l75 lab=dac_gate}
C {lab_pin.sym} 620 490 0 1 {name=l76 lab=tap1_c0}
C {lab_pin.sym} 620 550 0 1 {name=l77 lab=tap1_m0}
C {lab_pin.sym} 620 520 0 1 {name=l78 lab=vss}
C {asap7/nfet.sym} 600 600 0 0 {name=Ntap1_mid0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=dac_gate}
C {lab_pin.sym} 620 570 0 1 {name=l80 lab=tap1_m0}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l82 lab=vss}
C {asap7/pfet.sym} 450 640 0 0 {name=Ntap1_inv0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 430 640 0 0 {name=l83 lab=tap1[0]}
C {lab_pin.sym} 470 610 0 1 {name=l84 lab=tap1_bar0}
C {lab_pin.sym} 470 670 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 470 640 0 1 {name=l86 lab=vdd}
C {asap7/nfet.sym} 450 720 0 0 {name=Ntap1_inv0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 430 720 0 0 {name=l87 lab=tap1[0]}
C {lab_pin.sym} 470 690 0 1 {name=l88 lab=tap1_bar0}
C {lab_pin.sym} 470 750 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 470 720 0 1 {name=l90 lab=vss}
T {1 to 8 fins: 0.8 uA a fin or less} 475 420 0 0 0.15 0.15 {}
T {1.6 uA a fin or less} 625 420 0 0 0.15 0.15 {}
T {unit over mid: 0.4 uA a fin, the stack holds the INL near 0.1 LSB} 625 540 0 0 0.15 0.15 {}
T {static gate drive, 1 fin} 475 660 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 750 400 0 0 {name=Ntap1_bit1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 730 400 0 0 {name=l91 lab=tap1[1]}
C {lab_pin.sym} 770 370 0 1 {name=l92 lab=tap1_bank}
C {lab_pin.sym} 770 430 0 1 {name=l93 lab=tap1_c1}
C {lab_pin.sym} 770 400 0 1 {name=l94 lab=vss}
C {asap7/nfet.sym} 900 400 0 0 {name=Ntap1_dump1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 880 400 0 0 {name=l95 lab=tap1_bar1}
C {lab_pin.sym} 920 370 0 1 {name=l96 lab=dump}
C {lab_pin.sym} 920 430 0 1 {name=l97 lab=tap1_c1}
C {lab_pin.sym} 920 400 0 1 {name=l98 lab=vss}
C {asap7/nfet.sym} 900 520 0 0 {name=Ntap1_unit1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 880 520 0 0 {name=l99 lab=dac_gate}
C {lab_pin.sym} 920 490 0 1 {name=l100 lab=tap1_c1}
C {lab_pin.sym} 920 550 0 1 {name=l101 lab=tap1_m1}
C {lab_pin.sym} 920 520 0 1 {name=l102 lab=vss}
C {asap7/nfet.sym} 900 600 0 0 {name=Ntap1_mid1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 880 600 0 0 {name=l103 lab=dac_gate}
C {lab_pin.sym} 920 570 0 1 {name=l104 lab=tap1_m1}
C {lab_pin.sym} 920 630 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l106 lab=vss}
C {asap7/pfet.sym} 750 640 0 0 {name=Ntap1_inv1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 730 640 0 0 {name=l107 lab=tap1[1]}
C {lab_pin.sym} 770 610 0 1 {name=l108 lab=tap1_bar1}
C {lab_pin.sym} 770 670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 770 640 0 1 {name=l110 lab=vdd}
C {asap7/nfet.sym} 750 720 0 0 {name=Ntap1_inv1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 730 720 0 0 {name=l111 lab=tap1[1]}
C {lab_pin.sym} 770 690 0 1 {name=l112 lab=tap1_bar1}
C {lab_pin.sym} 770 750 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 770 720 0 1 {name=l114 lab=vss}
C {asap7/nfet.sym} 1050 400 0 0 {name=Ntap1_bit2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1030 400 0 0 {name=l115 lab=tap1[2]}
C {lab_pin.sym} 1070 370 0 1 {name=l116 lab=tap1_bank}
C {lab_pin.sym} 1070 430 0 1 {name=l117 lab=tap1_c2}
C {lab_pin.sym} 1070 400 0 1 {name=l118 lab=vss}
C {asap7/nfet.sym} 1200 400 0 0 {name=Ntap1_dump2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1180 400 0 0 {name=l119 lab=tap1_bar2}
C {lab_pin.sym} 1220 370 0 1 {name=l120 lab=dump}
C {lab_pin.sym} 1220 430 0 1 {name=l121 lab=tap1_c2}
C {lab_pin.sym} 1220 400 0 1 {name=l122 lab=vss}
C {asap7/nfet.sym} 1200 520 0 0 {name=Ntap1_unit2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1180 520 0 0 {name=l123 lab=dac_gate}
C {lab_pin.sym} 1220 490 0 1 {name=l124 lab=tap1_c2}
C {lab_pin.sym} 1220 550 0 1 {name=l125 lab=tap1_m2}
C {lab_pin.sym} 1220 520 0 1 {name=l126 lab=vss}
C {asap7/nfet.sym} 1200 600 0 0 {name=Ntap1_mid2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1180 600 0 0 {name=l127 lab=dac_gate}
C {lab_pin.sym} 1220 570 0 1 {name=l128 lab=tap1_m2}
C {lab_pin.sym} 1220 630 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l130 lab=vss}
C {asap7/pfet.sym} 1050 640 0 0 {name=Ntap1_inv2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1030 640 0 0 {name=l131 lab=tap1[2]}
C {lab_pin.sym} 1070 610 0 1 {name=l132 lab=tap1_bar2}
C {lab_pin.sym} 1070 670 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1070 640 0 1 {name=l134 lab=vdd}
C {asap7/nfet.sym} 1050 720 0 0 {name=Ntap1_inv2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1030 720 0 0 {name=l135 lab=tap1[2]}
C {lab_pin.sym} 1070 690 0 1 {name=l136 lab=tap1_bar2}
C {lab_pin.sym} 1070 750 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1070 720 0 1 {name=l138 lab=vss}
C {asap7/nfet.sym} 1350 400 0 0 {name=Ntap1_bit3 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1330 400 0 0 {name=l139 lab=tap1[3]}
C {lab_pin.sym} 1370 370 0 1 {name=l140 lab=tap1_bank}
C {lab_pin.sym} 1370 430 0 1 {name=l141 lab=tap1_c3}
C {lab_pin.sym} 1370 400 0 1 {name=l142 lab=vss}
C {asap7/nfet.sym} 1500 400 0 0 {name=Ntap1_dump3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1480 400 0 0 {name=l143 lab=tap1_bar3}
C {lab_pin.sym} 1520 370 0 1 {name=l144 lab=dump}
C {lab_pin.sym} 1520 430 0 1 {name=l145 lab=tap1_c3}
C {lab_pin.sym} 1520 400 0 1 {name=l146 lab=vss}
C {asap7/nfet.sym} 1500 520 0 0 {name=Ntap1_unit3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1480 520 0 0 {name=l147 lab=dac_gate}
C {lab_pin.sym} 1520 490 0 1 {name=l148 lab=tap1_c3}
C {lab_pin.sym} 1520 550 0 1 {name=l149 lab=tap1_m3}
C {lab_pin.sym} 1520 520 0 1 {name=l150 lab=vss}
C {asap7/nfet.sym} 1500 600 0 0 {name=Ntap1_mid3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1480 600 0 0 {name=l151 lab=dac_gate}
C {lab_pin.sym} 1520 570 0 1 {name=l152 lab=tap1_m3}
C {lab_pin.sym} 1520 630 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l154 lab=vss}
C {asap7/pfet.sym} 1350 640 0 0 {name=Ntap1_inv3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1330 640 0 0 {name=l159 lab=tap1[3]}
C {lab_pin.sym} 1370 610 0 1 {name=l160 lab=tap1_bar3}
C {lab_pin.sym} 1370 670 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1370 640 0 1 {name=l162 lab=vdd}
C {asap7/nfet.sym} 1350 720 0 0 {name=Ntap1_inv3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1330 720 0 0 {name=l163 lab=tap1[3]}
C {lab_pin.sym} 1370 690 0 1 {name=l164 lab=tap1_bar3}
C {lab_pin.sym} 1370 750 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1370 720 0 1 {name=l166 lab=vss}
C {asap7/nfet.sym} 1650 400 0 0 {name=Ntap1_bit4 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1630 400 0 0 {name=l167 lab=tap1[4]}
C {lab_pin.sym} 1670 370 0 1 {name=l168 lab=tap1_bank}
C {lab_pin.sym} 1670 430 0 1 {name=l169 lab=tap1_c4}
C {lab_pin.sym} 1670 400 0 1 {name=l170 lab=vss}
C {asap7/nfet.sym} 1800 400 0 0 {name=Ntap1_dump4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1780 400 0 0 {name=l171 lab=tap1_bar4}
C {lab_pin.sym} 1820 370 0 1 {name=l172 lab=dump}
C {lab_pin.sym} 1820 430 0 1 {name=l173 lab=tap1_c4}
C {lab_pin.sym} 1820 400 0 1 {name=l174 lab=vss}
C {asap7/nfet.sym} 1800 520 0 0 {name=Ntap1_unit4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1780 520 0 0 {name=l175 lab=dac_gate}
C {lab_pin.sym} 1820 490 0 1 {name=l176 lab=tap1_c4}
C {lab_pin.sym} 1820 550 0 1 {name=l177 lab=tap1_m4}
C {lab_pin.sym} 1820 520 0 1 {name=l178 lab=vss}
C {asap7/nfet.sym} 1800 600 0 0 {name=Ntap1_mid4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1780 600 0 0 {name=l179 lab=dac_gate}
C {lab_pin.sym} 1820 570 0 1 {name=l180 lab=tap1_m4}
C {lab_pin.sym} 1820 630 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l182 lab=vss}
C {asap7/pfet.sym} 1650 640 0 0 {name=Ntap1_inv4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1630 640 0 0 {name=l187 lab=tap1[4]}
C {lab_pin.sym} 1670 610 0 1 {name=l188 lab=tap1_bar4}
C {lab_pin.sym} 1670 670 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1670 640 0 1 {name=l190 lab=vdd}
C {asap7/nfet.sym} 1650 720 0 0 {name=Ntap1_inv4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1630 720 0 0 {name=l191 lab=tap1[4]}
C {lab_pin.sym} 1670 690 0 1 {name=l192 lab=tap1_bar4}
C {lab_pin.sym} 1670 750 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1670 720 0 1 {name=l194 lab=vss}
T {tap 2 pairs} 2400 -70 0 0 0.3 0.3 {}
T {pair a serves sign 0 and pair b sign 1, so their gate to drain feedthrough cancels} 2400 -50 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=Ntap2_a_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2380 0 0 0 {name=l199 lab=d2p}
C {lab_pin.sym} 2420 -30 0 1 {name=l200 lab=outp}
C {lab_pin.sym} 2420 30 0 1 {name=l201 lab=tap2_a}
C {lab_pin.sym} 2420 0 0 1 {name=l202 lab=vss}
T {5 fins: 0.36 fF on each data input} 2425 20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2550 0 0 0 {name=Ntap2_a_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2530 0 0 0 {name=l203 lab=d2n}
C {lab_pin.sym} 2570 -30 0 1 {name=l204 lab=outn}
C {lab_pin.sym} 2570 30 0 1 {name=l205 lab=tap2_a}
C {lab_pin.sym} 2570 0 0 1 {name=l206 lab=vss}
C {asap7/nfet.sym} 2700 0 0 0 {name=Ntap2_b_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2680 0 0 0 {name=l207 lab=d2p}
C {lab_pin.sym} 2720 -30 0 1 {name=l208 lab=outn}
C {lab_pin.sym} 2720 30 0 1 {name=l209 lab=tap2_b}
C {lab_pin.sym} 2720 0 0 1 {name=l210 lab=vss}
C {asap7/nfet.sym} 2850 0 0 0 {name=Ntap2_b_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2830 0 0 0 {name=l211 lab=d2n}
C {lab_pin.sym} 2870 -30 0 1 {name=l212 lab=outp}
C {lab_pin.sym} 2870 30 0 1 {name=l213 lab=tap2_b}
C {lab_pin.sym} 2870 0 0 1 {name=l214 lab=vss}
T {tap 2 DAC: binary units from dac_gate into one bank, sign switches shared by the bank} 2400 130 0 0 0.3 0.3 {}
T {each unit goes to the bank or the dump pair, and the bank to pair a (sign 0) or pair b (sign 1)} 2400 160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2400 250 0 0 {name=Ntap2_sign_a model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2380 250 0 0 {name=l215 lab=tap2_sbar}
C {lab_pin.sym} 2420 220 0 1 {name=l216 lab=tap2_a}
C {lab_pin.sym} 2420 280 0 1 {name=l217 lab=tap2_bank}
C {lab_pin.sym} 2420 250 0 1 {name=l218 lab=vss}
T {4 fins: a small tap source node recovers fast after a d1 edge} 2425 270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2550 250 0 0 {name=Ntap2_sign_b model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2530 250 0 0 {name=l219 lab=tap2[5]}
C {lab_pin.sym} 2570 220 0 1 {name=l220 lab=tap2_b}
C {lab_pin.sym} 2570 280 0 1 {name=l221 lab=tap2_bank}
C {lab_pin.sym} 2570 250 0 1 {name=l222 lab=vss}
C {asap7/pfet.sym} 2700 250 0 0 {name=Ntap2_invs_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2680 250 0 0 {name=l223 lab=tap2[5]}
C {lab_pin.sym} 2720 220 0 1 {name=l224 lab=tap2_sbar}
C {lab_pin.sym} 2720 280 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2720 250 0 1 {name=l226 lab=vdd}
C {asap7/nfet.sym} 2700 330 0 0 {name=Ntap2_invs_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2680 330 0 0 {name=l227 lab=tap2[5]}
C {lab_pin.sym} 2720 300 0 1 {name=l228 lab=tap2_sbar}
C {lab_pin.sym} 2720 360 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2720 330 0 1 {name=l230 lab=vss}
T {static gate drive, 1 fin} 2725 270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2850 400 0 0 {name=Ntap2_bit0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2830 400 0 0 {name=l231 lab=tap2[0]}
C {lab_pin.sym} 2870 370 0 1 {name=l232 lab=tap2_bank}
C {lab_pin.sym} 2870 430 0 1 {name=l233 lab=tap2_c0}
C {lab_pin.sym} 2870 400 0 1 {name=l234 lab=vss}
C {asap7/nfet.sym} 3000 400 0 0 {name=Ntap2_dump0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2980 400 0 0 {name=l235 lab=tap2_bar0}
C {lab_pin.sym} 3020 370 0 1 {name=l236 lab=dump}
C {lab_pin.sym} 3020 430 0 1 {name=l237 lab=tap2_c0}
C {lab_pin.sym} 3020 400 0 1 {name=l238 lab=vss}
C {asap7/nfet.sym} 3000 520 0 0 {name=Ntap2_unit0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2980 520 0 0 {name=l239 lab=dac_gate}
C {lab_pin.sym} 3020 490 0 1 {name=l240 lab=tap2_c0}
C {lab_pin.sym} 3020 550 0 1 {name=l241 lab=tap2_m0}
C {lab_pin.sym} 3020 520 0 1 {name=l242 lab=vss}
C {asap7/nfet.sym} 3000 600 0 0 {name=Ntap2_mid0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2980 600 0 0 {name=l243 lab=dac_gate}
C {lab_pin.sym} 3020 570 0 1 {name=l244 lab=tap2_m0}
C {lab_pin.sym} 3020 630 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 3020 600 0 1 {name=l246 lab=vss}
C {asap7/pfet.sym} 2850 640 0 0 {name=Ntap2_inv0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2830 640 0 0 {name=l247 lab=tap2[0]}
C {lab_pin.sym} 2870 610 0 1 {name=l248 lab=tap2_bar0}
C {lab_pin.sym} 2870 670 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2870 640 0 1 {name=l250 lab=vdd}
C {asap7/nfet.sym} 2850 720 0 0 {name=Ntap2_inv0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2830 720 0 0 {name=l251 lab=tap2[0]}
C {lab_pin.sym} 2870 690 0 1 {name=l252 lab=tap2_bar0}
C {lab_pin.sym} 2870 750 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2870 720 0 1 {name=l254 lab=vss}
T {1 to 8 fins: 0.8 uA a fin or less} 2875 420 0 0 0.15 0.15 {}
T {1.6 uA a fin or less} 3025 420 0 0 0.15 0.15 {}
T {unit over mid: 0.4 uA a fin, the stack holds the INL near 0.1 LSB} 3025 540 0 0 0.15 0.15 {}
T {static gate drive, 1 fin} 2875 660 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3150 400 0 0 {name=Ntap2_bit1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3130 400 0 0 {name=l255 lab=tap2[1]}
C {lab_pin.sym} 3170 370 0 1 {name=l256 lab=tap2_bank}
C {lab_pin.sym} 3170 430 0 1 {name=l257 lab=tap2_c1}
C {lab_pin.sym} 3170 400 0 1 {name=l258 lab=vss}
C {asap7/nfet.sym} 3300 400 0 0 {name=Ntap2_dump1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3280 400 0 0 {name=l259 lab=tap2_bar1}
C {lab_pin.sym} 3320 370 0 1 {name=l260 lab=dump}
C {lab_pin.sym} 3320 430 0 1 {name=l261 lab=tap2_c1}
C {lab_pin.sym} 3320 400 0 1 {name=l262 lab=vss}
C {asap7/nfet.sym} 3300 520 0 0 {name=Ntap2_unit1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3280 520 0 0 {name=l263 lab=dac_gate}
C {lab_pin.sym} 3320 490 0 1 {name=l264 lab=tap2_c1}
C {lab_pin.sym} 3320 550 0 1 {name=l265 lab=tap2_m1}
C {lab_pin.sym} 3320 520 0 1 {name=l266 lab=vss}
C {asap7/nfet.sym} 3300 600 0 0 {name=Ntap2_mid1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3280 600 0 0 {name=l267 lab=dac_gate}
C {lab_pin.sym} 3320 570 0 1 {name=l268 lab=tap2_m1}
C {lab_pin.sym} 3320 630 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l270 lab=vss}
C {asap7/pfet.sym} 3150 640 0 0 {name=Ntap2_inv1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3130 640 0 0 {name=l271 lab=tap2[1]}
C {lab_pin.sym} 3170 610 0 1 {name=l272 lab=tap2_bar1}
C {lab_pin.sym} 3170 670 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3170 640 0 1 {name=l274 lab=vdd}
C {asap7/nfet.sym} 3150 720 0 0 {name=Ntap2_inv1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3130 720 0 0 {name=l275 lab=tap2[1]}
C {lab_pin.sym} 3170 690 0 1 {name=l276 lab=tap2_bar1}
C {lab_pin.sym} 3170 750 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3170 720 0 1 {name=l278 lab=vss}
C {asap7/nfet.sym} 3450 400 0 0 {name=Ntap2_bit2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3430 400 0 0 {name=l279 lab=tap2[2]}
C {lab_pin.sym} 3470 370 0 1 {name=l280 lab=tap2_bank}
C {lab_pin.sym} 3470 430 0 1 {name=l281 lab=tap2_c2}
C {lab_pin.sym} 3470 400 0 1 {name=l282 lab=vss}
C {asap7/nfet.sym} 3600 400 0 0 {name=Ntap2_dump2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3580 400 0 0 {name=l283 lab=tap2_bar2}
C {lab_pin.sym} 3620 370 0 1 {name=l284 lab=dump}
C {lab_pin.sym} 3620 430 0 1 {name=l285 lab=tap2_c2}
C {lab_pin.sym} 3620 400 0 1 {name=l286 lab=vss}
C {asap7/nfet.sym} 3600 520 0 0 {name=Ntap2_unit2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3580 520 0 0 {name=l287 lab=dac_gate}
C {lab_pin.sym} 3620 490 0 1 {name=l288 lab=tap2_c2}
C {lab_pin.sym} 3620 550 0 1 {name=l289 lab=tap2_m2}
C {lab_pin.sym} 3620 520 0 1 {name=l290 lab=vss}
C {asap7/nfet.sym} 3600 600 0 0 {name=Ntap2_mid2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3580 600 0 0 {name=l291 lab=dac_gate}
C {lab_pin.sym} 3620 570 0 1 {name=l292 lab=tap2_m2}
C {lab_pin.sym} 3620 630 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 3620 600 0 1 {name=l294 lab=vss}
C {asap7/pfet.sym} 3450 640 0 0 {name=Ntap2_inv2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3430 640 0 0 {name=l295 lab=tap2[2]}
C {lab_pin.sym} 3470 610 0 1 {name=l296 lab=tap2_bar2}
C {lab_pin.sym} 3470 670 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3470 640 0 1 {name=l298 lab=vdd}
C {asap7/nfet.sym} 3450 720 0 0 {name=Ntap2_inv2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3430 720 0 0 {name=l299 lab=tap2[2]}
C {lab_pin.sym} 3470 690 0 1 {name=l300 lab=tap2_bar2}
C {lab_pin.sym} 3470 750 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 3470 720 0 1 {name=l302 lab=vss}
C {asap7/nfet.sym} 3750 400 0 0 {name=Ntap2_bit3 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3730 400 0 0 {name=l303 lab=tap2[3]}
C {lab_pin.sym} 3770 370 0 1 {name=l304 lab=tap2_bank}
C {lab_pin.sym} 3770 430 0 1 {name=l305 lab=tap2_c3}
C {lab_pin.sym} 3770 400 0 1 {name=l306 lab=vss}
C {asap7/nfet.sym} 3900 400 0 0 {name=Ntap2_dump3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3880 400 0 0 {name=l307 lab=tap2_bar3}
C {lab_pin.sym} 3920 370 0 1 {name=l308 lab=dump}
C {lab_pin.sym} 3920 430 0 1 {name=l309 lab=tap2_c3}
C {lab_pin.sym} 3920 400 0 1 {name=l310 lab=vss}
C {asap7/nfet.sym} 3900 520 0 0 {name=Ntap2_unit3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3880 520 0 0 {name=l311 lab=dac_gate}
C {lab_pin.sym} 3920 490 0 1 {name=l312 lab=tap2_c3}
C {lab_pin.sym} 3920 550 0 1 {name=l313 lab=tap2_m3}
C {lab_pin.sym} 3920 520 0 1 {name=l314 lab=vss}
C {asap7/nfet.sym} 3900 600 0 0 {name=Ntap2_mid3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3880 600 0 0 {name=l315 lab=dac_gate}
C {lab_pin.sym} 3920 570 0 1 {name=l316 lab=tap2_m3}
C {lab_pin.sym} 3920 630 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 3920 600 0 1 {name=l318 lab=vss}
C {asap7/pfet.sym} 3750 640 0 0 {name=Ntap2_inv3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3730 640 0 0 {name=l323 lab=tap2[3]}
C {lab_pin.sym} 3770 610 0 1 {name=l324 lab=tap2_bar3}
C {lab_pin.sym} 3770 670 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 3770 640 0 1 {name=l326 lab=vdd}
C {asap7/nfet.sym} 3750 720 0 0 {name=Ntap2_inv3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3730 720 0 0 {name=l327 lab=tap2[3]}
C {lab_pin.sym} 3770 690 0 1 {name=l328 lab=tap2_bar3}
C {lab_pin.sym} 3770 750 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 3770 720 0 1 {name=l330 lab=vss}
C {asap7/nfet.sym} 4050 400 0 0 {name=Ntap2_bit4 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 4030 400 0 0 {name=l331 lab=tap2[4]}
C {lab_pin.sym} 4070 370 0 1 {name=l332 lab=tap2_bank}
C {lab_pin.sym} 4070 430 0 1 {name=l333 lab=tap2_c4}
C {lab_pin.sym} 4070 400 0 1 {name=l334 lab=vss}
C {asap7/nfet.sym} 4200 400 0 0 {name=Ntap2_dump4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 4180 400 0 0 {name=l335 lab=tap2_bar4}
C {lab_pin.sym} 4220 370 0 1 {name=l336 lab=dump}
C {lab_pin.sym} 4220 430 0 1 {name=l337 lab=tap2_c4}
C {lab_pin.sym} 4220 400 0 1 {name=l338 lab=vss}
C {asap7/nfet.sym} 4200 520 0 0 {name=Ntap2_unit4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 4180 520 0 0 {name=l339 lab=dac_gate}
C {lab_pin.sym} 4220 490 0 1 {name=l340 lab=tap2_c4}
C {lab_pin.sym} 4220 550 0 1 {name=l341 lab=tap2_m4}
C {lab_pin.sym} 4220 520 0 1 {name=l342 lab=vss}
C {asap7/nfet.sym} 4200 600 0 0 {name=Ntap2_mid4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 4180 600 0 0 {name=l343 lab=dac_gate}
C {lab_pin.sym} 4220 570 0 1 {name=l344 lab=tap2_m4}
C {lab_pin.sym} 4220 630 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 4220 600 0 1 {name=l346 lab=vss}
C {asap7/pfet.sym} 4050 640 0 0 {name=Ntap2_inv4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4030 640 0 0 {name=l351 lab=tap2[4]}
C {lab_pin.sym} 4070 610 0 1 {name=l352 lab=tap2_bar4}
C {lab_pin.sym} 4070 670 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 4070 640 0 1 {name=l354 lab=vdd}
C {asap7/nfet.sym} 4050 720 0 0 {name=Ntap2_inv4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4030 720 0 0 {name=l355 lab=tap2[4]}
C {lab_pin.sym} 4070 690 0 1 {name=l356 lab=tap2_bar4}
C {lab_pin.sym} 4070 750 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 4070 720 0 1 {name=l358 lab=vss}
T {DAC bias} 4600 -70 0 0 0.3 0.3 {}
T {a vbn mirror, turned round by a pmos mirror, feeds a diode at 0.8 uA a fin whose gate drives every unit} 4600 -50 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 4600 250 0 0 {name=Nbias_ref model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4580 250 0 0 {name=l363 lab=vbn}
C {lab_pin.sym} 4620 220 0 1 {name=l364 lab=bias_mid}
C {lab_pin.sym} 4620 280 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 4620 250 0 1 {name=l366 lab=vss}
T {1 fin: 4.8 uA, the least one vbn fin gives} 4625 270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4800 100 0 0 {name=Nbias_mirror_top model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 4780 100 0 0 {name=l367 lab=bias_mid}
C {lab_pin.sym} 4820 70 0 1 {name=l368 lab=bias_mirror_s}
C {lab_pin.sym} 4820 130 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 4820 100 0 1 {name=l370 lab=vdd}
C {asap7/pfet.sym} 4800 180 0 0 {name=Nbias_mirror model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 4780 180 0 0 {name=l371 lab=bias_mid}
C {lab_pin.sym} 4820 150 0 1 {name=l372 lab=bias_mid}
C {lab_pin.sym} 4820 210 0 1 {name=l373 lab=bias_mirror_s}
C {lab_pin.sym} 4820 180 0 1 {name=l374 lab=vdd}
C {asap7/pfet.sym} 5000 100 0 0 {name=Nbias_out_top model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 4980 100 0 0 {name=l375 lab=bias_mid}
C {lab_pin.sym} 5020 70 0 1 {name=l376 lab=bias_out_s}
C {lab_pin.sym} 5020 130 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 5020 100 0 1 {name=l378 lab=vdd}
C {asap7/pfet.sym} 5000 180 0 0 {name=Nbias_out model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 4980 180 0 0 {name=l379 lab=bias_mid}
C {lab_pin.sym} 5020 150 0 1 {name=l380 lab=dac_gate}
C {lab_pin.sym} 5020 210 0 1 {name=l381 lab=bias_out_s}
C {lab_pin.sym} 5020 180 0 1 {name=l382 lab=vdd}
T {stacks of two 2-fin devices: the copy holds within 10% of vbn over the corners} 4825 200 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5000 300 0 0 {name=Nbias_diode model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 4980 300 0 0 {name=l383 lab=dac_gate}
C {lab_pin.sym} 5020 270 0 1 {name=l384 lab=dac_gate}
C {lab_pin.sym} 5020 330 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 5020 300 0 1 {name=l386 lab=vss}
T {6 fins: 0.8 uA a fin, so a stacked unit fin carries 0.4 uA} 5025 320 0 0 0.15 0.15 {}

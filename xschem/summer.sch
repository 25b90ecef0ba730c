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
T {2.9 mV a DAC step, 0.52 V common mode at tt} 15 -608 0 0 0.15 0.15 {}
C {asap7/res.sym} 150 -620 0 0 {name=R2 value=1900}
C {lab_pin.sym} 150 -650 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 150 -590 0 0 {name=l4 lab=outn}
T {main pair, source degenerated} 0 -490 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 -420 0 0 {name=Nmain_p model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} -20 -420 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -450 0 1 {name=l10 lab=outn}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=tail_p}
C {lab_pin.sym} 20 -420 0 1 {name=l12 lab=vss}
T {3 uA a fin keeps the sources high for the tails} 25 -400 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 -420 0 0 {name=Nmain_n model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 130 -420 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 170 -450 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 170 -390 0 1 {name=l15 lab=tail_n}
C {lab_pin.sym} 170 -420 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 0 -300 0 0 {name=Ntail_p model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 20 -330 0 1 {name=l18 lab=tail_p}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=vss}
T {10 fins: 49 uA a side, the most the common mode allows} 25 -250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 -300 0 0 {name=Ntail_n model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 130 -300 0 0 {name=l641 lab=vbn}
C {lab_pin.sym} 170 -330 0 1 {name=l642 lab=tail_n}
C {lab_pin.sym} 170 -270 0 1 {name=l643 lab=vss}
C {lab_pin.sym} 170 -300 0 1 {name=l644 lab=vss}
C {asap7/res.sym} 300 -420 0 0 {name=Rdegen value=4600}
C {lab_pin.sym} 300 -450 0 0 {name=l645 lab=tail_p}
C {lab_pin.sym} 300 -390 0 0 {name=l646 lab=tail_n}
T {gain 0.53, 0.6 dB loss at 250 mV at tt} 315 -408 0 0 0.15 0.15 {}
T {dump pair} 450 -370 0 0 0.3 0.3 {}
T {DAC current not steered to a tap pair flows here, so the load current and common mode do not move with the codes} 450 -350 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 450 -300 0 0 {name=Ndump_p model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 430 -300 0 0 {name=l21 lab=dump_gate}
C {lab_pin.sym} 470 -330 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 470 -270 0 1 {name=l23 lab=dump}
C {lab_pin.sym} 470 -300 0 1 {name=l24 lab=vss}
T {2 uA a fin at codes 0} 475 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 -300 0 0 {name=Ndump_n model=nmos_slvt nfin=24 l=20n}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=dump_gate}
C {lab_pin.sym} 620 -330 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=dump}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vss}
C {asap7/res.sym} 750 -360 0 0 {name=R5 value=27000}
C {lab_pin.sym} 750 -390 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 750 -330 0 0 {name=l30 lab=dump_gate}
C {asap7/res.sym} 750 -280 0 0 {name=R6 value=73000}
C {lab_pin.sym} 750 -310 0 0 {name=l31 lab=dump_gate}
C {lab_pin.sym} 750 -250 0 0 {name=l32 lab=vss}
T {gate at 0.73 vdd keeps the dump pair and the DAC mirrors out of triode at ss} 770 -320 0 0 0.15 0.15 {}
T {tap 1 pairs} 0 -70 0 0 0.3 0.3 {}
T {pair a serves sign 0 and pair b sign 1, so their gate to drain feedthrough cancels} 0 -50 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ntap1_a_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l33 lab=d1p}
C {lab_pin.sym} 20 -30 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=tap1_a}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {5 fins: 0.36 fF on each data input} 25 20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 0 0 0 {name=Ntap1_a_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 130 0 0 0 {name=l37 lab=d1n}
C {lab_pin.sym} 170 -30 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 170 30 0 1 {name=l39 lab=tap1_a}
C {lab_pin.sym} 170 0 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=Ntap1_b_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 280 0 0 0 {name=l41 lab=d1p}
C {lab_pin.sym} 320 -30 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=tap1_b}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=vss}
C {asap7/nfet.sym} 450 0 0 0 {name=Ntap1_b_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 430 0 0 0 {name=l45 lab=d1n}
C {lab_pin.sym} 470 -30 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 470 30 0 1 {name=l47 lab=tap1_b}
C {lab_pin.sym} 470 0 0 1 {name=l48 lab=vss}
T {tap 1 DAC: mirrors of 1.6 uA a unit from vbn, steered to pair a, pair b or the dump} 0 130 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 220 0 0 {name=Ntap1_steer_a0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 220 0 0 {name=l49 lab=tap1_ga0}
C {lab_pin.sym} 20 190 0 1 {name=l50 lab=tap1_a}
C {lab_pin.sym} 20 250 0 1 {name=l51 lab=tap1_m0}
C {lab_pin.sym} 20 220 0 1 {name=l52 lab=vss}
T {1.6 uA a fin} 25 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 220 0 0 {name=Ntap1_steer_b0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 130 220 0 0 {name=l53 lab=tap1_gb0}
C {lab_pin.sym} 170 190 0 1 {name=l54 lab=tap1_b}
C {lab_pin.sym} 170 250 0 1 {name=l55 lab=tap1_m0}
C {lab_pin.sym} 170 220 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 300 220 0 0 {name=Ntap1_steer_dump0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 280 220 0 0 {name=l57 lab=tap1_bar0}
C {lab_pin.sym} 320 190 0 1 {name=l58 lab=dump}
C {lab_pin.sym} 320 250 0 1 {name=l59 lab=tap1_m0}
C {lab_pin.sym} 320 220 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 150 320 0 0 {name=Ntap1_mirror0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 130 320 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 170 290 0 1 {name=l62 lab=tap1_m0}
C {lab_pin.sym} 170 350 0 1 {name=l63 lab=tap1_s0_1}
C {lab_pin.sym} 170 320 0 1 {name=l64 lab=vss}
T {three in series: 1.6 uA a fin} 175 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 250 320 0 0 {name=Ntap1_stack0_1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 230 320 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 270 290 0 1 {name=l66 lab=tap1_s0_1}
C {lab_pin.sym} 270 350 0 1 {name=l67 lab=tap1_s0_2}
C {lab_pin.sym} 270 320 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 350 320 0 0 {name=Ntap1_stack0_2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 330 320 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 370 290 0 1 {name=l70 lab=tap1_s0_2}
C {lab_pin.sym} 370 350 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 370 320 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 0 520 0 0 {name=Ntap1_inv0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 520 0 0 {name=l73 lab=tap1[0]}
C {lab_pin.sym} 20 490 0 1 {name=l74 lab=tap1_bar0}
C {lab_pin.sym} 20 550 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=Ntap1_inv0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 600 0 0 {name=l77 lab=tap1[0]}
C {lab_pin.sym} 20 570 0 1 {name=l78 lab=tap1_bar0}
C {lab_pin.sym} 20 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 150 520 0 0 {name=Ntap1_sela0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 130 520 0 0 {name=l81 lab=tap1_sbar}
C {lab_pin.sym} 170 490 0 1 {name=l82 lab=tap1_ga0}
C {lab_pin.sym} 170 550 0 1 {name=l83 lab=tap1[0]}
C {lab_pin.sym} 170 520 0 1 {name=l84 lab=vss}
C {asap7/pfet.sym} 150 600 0 0 {name=Ntap1_sela0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 130 600 0 0 {name=l85 lab=tap1[5]}
C {lab_pin.sym} 170 570 0 1 {name=l86 lab=tap1_ga0}
C {lab_pin.sym} 170 630 0 1 {name=l87 lab=tap1[0]}
C {lab_pin.sym} 170 600 0 1 {name=l88 lab=vdd}
C {asap7/nfet.sym} 150 680 0 0 {name=Ntap1_sela0_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 130 680 0 0 {name=l89 lab=tap1[5]}
C {lab_pin.sym} 170 650 0 1 {name=l90 lab=tap1_ga0}
C {lab_pin.sym} 170 710 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 170 680 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 300 770 0 0 {name=Ntap1_selb0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 770 0 0 {name=l93 lab=tap1[5]}
C {lab_pin.sym} 320 740 0 1 {name=l94 lab=tap1_gb0}
C {lab_pin.sym} 320 800 0 1 {name=l95 lab=tap1[0]}
C {lab_pin.sym} 320 770 0 1 {name=l96 lab=vss}
C {asap7/pfet.sym} 300 850 0 0 {name=Ntap1_selb0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 850 0 0 {name=l97 lab=tap1_sbar}
C {lab_pin.sym} 320 820 0 1 {name=l98 lab=tap1_gb0}
C {lab_pin.sym} 320 880 0 1 {name=l99 lab=tap1[0]}
C {lab_pin.sym} 320 850 0 1 {name=l100 lab=vdd}
C {asap7/nfet.sym} 300 930 0 0 {name=Ntap1_selb0_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 930 0 0 {name=l101 lab=tap1_sbar}
C {lab_pin.sym} 320 900 0 1 {name=l102 lab=tap1_gb0}
C {lab_pin.sym} 320 960 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 930 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 450 220 0 0 {name=Ntap1_steer_a1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 430 220 0 0 {name=l105 lab=tap1_ga1}
C {lab_pin.sym} 470 190 0 1 {name=l106 lab=tap1_a}
C {lab_pin.sym} 470 250 0 1 {name=l107 lab=tap1_m1}
C {lab_pin.sym} 470 220 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 600 220 0 0 {name=Ntap1_steer_b1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 580 220 0 0 {name=l109 lab=tap1_gb1}
C {lab_pin.sym} 620 190 0 1 {name=l110 lab=tap1_b}
C {lab_pin.sym} 620 250 0 1 {name=l111 lab=tap1_m1}
C {lab_pin.sym} 620 220 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} 750 220 0 0 {name=Ntap1_steer_dump1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 730 220 0 0 {name=l113 lab=tap1_bar1}
C {lab_pin.sym} 770 190 0 1 {name=l114 lab=dump}
C {lab_pin.sym} 770 250 0 1 {name=l115 lab=tap1_m1}
C {lab_pin.sym} 770 220 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 600 320 0 0 {name=Ntap1_mirror1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 580 320 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 620 290 0 1 {name=l118 lab=tap1_m1}
C {lab_pin.sym} 620 350 0 1 {name=l119 lab=tap1_s1_1}
C {lab_pin.sym} 620 320 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 700 320 0 0 {name=Ntap1_stack1_1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 680 320 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 720 290 0 1 {name=l122 lab=tap1_s1_1}
C {lab_pin.sym} 720 350 0 1 {name=l123 lab=tap1_s1_2}
C {lab_pin.sym} 720 320 0 1 {name=l124 lab=vss}
C {asap7/nfet.sym} 800 320 0 0 {name=Ntap1_stack1_2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 780 320 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 820 290 0 1 {name=l126 lab=tap1_s1_2}
C {lab_pin.sym} 820 350 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l128 lab=vss}
C {asap7/pfet.sym} 450 520 0 0 {name=Ntap1_inv1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 430 520 0 0 {name=l129 lab=tap1[1]}
C {lab_pin.sym} 470 490 0 1 {name=l130 lab=tap1_bar1}
C {lab_pin.sym} 470 550 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 470 520 0 1 {name=l132 lab=vdd}
C {asap7/nfet.sym} 450 600 0 0 {name=Ntap1_inv1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 430 600 0 0 {name=l133 lab=tap1[1]}
C {lab_pin.sym} 470 570 0 1 {name=l134 lab=tap1_bar1}
C {lab_pin.sym} 470 630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l136 lab=vss}
C {asap7/nfet.sym} 600 520 0 0 {name=Ntap1_sela1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 580 520 0 0 {name=l137 lab=tap1_sbar}
C {lab_pin.sym} 620 490 0 1 {name=l138 lab=tap1_ga1}
C {lab_pin.sym} 620 550 0 1 {name=l139 lab=tap1[1]}
C {lab_pin.sym} 620 520 0 1 {name=l140 lab=vss}
C {asap7/pfet.sym} 600 600 0 0 {name=Ntap1_sela1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 580 600 0 0 {name=l141 lab=tap1[5]}
C {lab_pin.sym} 620 570 0 1 {name=l142 lab=tap1_ga1}
C {lab_pin.sym} 620 630 0 1 {name=l143 lab=tap1[1]}
C {lab_pin.sym} 620 600 0 1 {name=l144 lab=vdd}
C {asap7/nfet.sym} 600 680 0 0 {name=Ntap1_sela1_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 580 680 0 0 {name=l145 lab=tap1[5]}
C {lab_pin.sym} 620 650 0 1 {name=l146 lab=tap1_ga1}
C {lab_pin.sym} 620 710 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 620 680 0 1 {name=l148 lab=vss}
C {asap7/nfet.sym} 750 770 0 0 {name=Ntap1_selb1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 730 770 0 0 {name=l149 lab=tap1[5]}
C {lab_pin.sym} 770 740 0 1 {name=l150 lab=tap1_gb1}
C {lab_pin.sym} 770 800 0 1 {name=l151 lab=tap1[1]}
C {lab_pin.sym} 770 770 0 1 {name=l152 lab=vss}
C {asap7/pfet.sym} 750 850 0 0 {name=Ntap1_selb1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 730 850 0 0 {name=l153 lab=tap1_sbar}
C {lab_pin.sym} 770 820 0 1 {name=l154 lab=tap1_gb1}
C {lab_pin.sym} 770 880 0 1 {name=l155 lab=tap1[1]}
C {lab_pin.sym} 770 850 0 1 {name=l156 lab=vdd}
C {asap7/nfet.sym} 750 930 0 0 {name=Ntap1_selb1_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 730 930 0 0 {name=l157 lab=tap1_sbar}
C {lab_pin.sym} 770 900 0 1 {name=l158 lab=tap1_gb1}
C {lab_pin.sym} 770 960 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 770 930 0 1 {name=l160 lab=vss}
C {asap7/nfet.sym} 900 220 0 0 {name=Ntap1_steer_a2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 880 220 0 0 {name=l161 lab=tap1_ga2}
C {lab_pin.sym} 920 190 0 1 {name=l162 lab=tap1_a}
C {lab_pin.sym} 920 250 0 1 {name=l163 lab=tap1_m2}
C {lab_pin.sym} 920 220 0 1 {name=l164 lab=vss}
C {asap7/nfet.sym} 1050 220 0 0 {name=Ntap1_steer_b2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1030 220 0 0 {name=l165 lab=tap1_gb2}
C {lab_pin.sym} 1070 190 0 1 {name=l166 lab=tap1_b}
C {lab_pin.sym} 1070 250 0 1 {name=l167 lab=tap1_m2}
C {lab_pin.sym} 1070 220 0 1 {name=l168 lab=vss}
C {asap7/nfet.sym} 1200 220 0 0 {name=Ntap1_steer_dump2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1180 220 0 0 {name=l169 lab=tap1_bar2}
C {lab_pin.sym} 1220 190 0 1 {name=l170 lab=dump}
C {lab_pin.sym} 1220 250 0 1 {name=l171 lab=tap1_m2}
C {lab_pin.sym} 1220 220 0 1 {name=l172 lab=vss}
C {asap7/nfet.sym} 1050 320 0 0 {name=Ntap1_mirror2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1030 320 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 1070 290 0 1 {name=l174 lab=tap1_m2}
C {lab_pin.sym} 1070 350 0 1 {name=l175 lab=tap1_s2_1}
C {lab_pin.sym} 1070 320 0 1 {name=l176 lab=vss}
C {asap7/nfet.sym} 1150 320 0 0 {name=Ntap1_stack2_1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1130 320 0 0 {name=l177 lab=vbn}
C {lab_pin.sym} 1170 290 0 1 {name=l178 lab=tap1_s2_1}
C {lab_pin.sym} 1170 350 0 1 {name=l179 lab=tap1_s2_2}
C {lab_pin.sym} 1170 320 0 1 {name=l180 lab=vss}
C {asap7/nfet.sym} 1250 320 0 0 {name=Ntap1_stack2_2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1230 320 0 0 {name=l181 lab=vbn}
C {lab_pin.sym} 1270 290 0 1 {name=l182 lab=tap1_s2_2}
C {lab_pin.sym} 1270 350 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1270 320 0 1 {name=l184 lab=vss}
C {asap7/pfet.sym} 900 520 0 0 {name=Ntap1_inv2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 880 520 0 0 {name=l185 lab=tap1[2]}
C {lab_pin.sym} 920 490 0 1 {name=l186 lab=tap1_bar2}
C {lab_pin.sym} 920 550 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l188 lab=vdd}
C {asap7/nfet.sym} 900 600 0 0 {name=Ntap1_inv2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 880 600 0 0 {name=l189 lab=tap1[2]}
C {lab_pin.sym} 920 570 0 1 {name=l190 lab=tap1_bar2}
C {lab_pin.sym} 920 630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l192 lab=vss}
C {asap7/nfet.sym} 1050 520 0 0 {name=Ntap1_sela2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1030 520 0 0 {name=l193 lab=tap1_sbar}
C {lab_pin.sym} 1070 490 0 1 {name=l194 lab=tap1_ga2}
C {lab_pin.sym} 1070 550 0 1 {name=l195 lab=tap1[2]}
C {lab_pin.sym} 1070 520 0 1 {name=l196 lab=vss}
C {asap7/pfet.sym} 1050 600 0 0 {name=Ntap1_sela2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1030 600 0 0 {name=l197 lab=tap1[5]}
C {lab_pin.sym} 1070 570 0 1 {name=l198 lab=tap1_ga2}
C {lab_pin.sym} 1070 630 0 1 {name=l199 lab=tap1[2]}
C {lab_pin.sym} 1070 600 0 1 {name=l200 lab=vdd}
C {asap7/nfet.sym} 1050 680 0 0 {name=Ntap1_sela2_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1030 680 0 0 {name=l201 lab=tap1[5]}
C {lab_pin.sym} 1070 650 0 1 {name=l202 lab=tap1_ga2}
C {lab_pin.sym} 1070 710 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1070 680 0 1 {name=l204 lab=vss}
C {asap7/nfet.sym} 1200 770 0 0 {name=Ntap1_selb2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 770 0 0 {name=l205 lab=tap1[5]}
C {lab_pin.sym} 1220 740 0 1 {name=l206 lab=tap1_gb2}
C {lab_pin.sym} 1220 800 0 1 {name=l207 lab=tap1[2]}
C {lab_pin.sym} 1220 770 0 1 {name=l208 lab=vss}
C {asap7/pfet.sym} 1200 850 0 0 {name=Ntap1_selb2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 850 0 0 {name=l209 lab=tap1_sbar}
C {lab_pin.sym} 1220 820 0 1 {name=l210 lab=tap1_gb2}
C {lab_pin.sym} 1220 880 0 1 {name=l211 lab=tap1[2]}
C {lab_pin.sym} 1220 850 0 1 {name=l212 lab=vdd}
C {asap7/nfet.sym} 1200 930 0 0 {name=Ntap1_selb2_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 930 0 0 {name=l213 lab=tap1_sbar}
C {lab_pin.sym} 1220 900 0 1 {name=l214 lab=tap1_gb2}
C {lab_pin.sym} 1220 960 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1220 930 0 1 {name=l216 lab=vss}
C {asap7/nfet.sym} 1350 220 0 0 {name=Ntap1_steer_a3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1330 220 0 0 {name=l217 lab=tap1_ga3}
C {lab_pin.sym} 1370 190 0 1 {name=l218 lab=tap1_a}
C {lab_pin.sym} 1370 250 0 1 {name=l219 lab=tap1_m3}
C {lab_pin.sym} 1370 220 0 1 {name=l220 lab=vss}
C {asap7/nfet.sym} 1500 220 0 0 {name=Ntap1_steer_b3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1480 220 0 0 {name=l221 lab=tap1_gb3}
C {lab_pin.sym} 1520 190 0 1 {name=l222 lab=tap1_b}
C {lab_pin.sym} 1520 250 0 1 {name=l223 lab=tap1_m3}
C {lab_pin.sym} 1520 220 0 1 {name=l224 lab=vss}
C {asap7/nfet.sym} 1650 220 0 0 {name=Ntap1_steer_dump3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1630 220 0 0 {name=l225 lab=tap1_bar3}
C {lab_pin.sym} 1670 190 0 1 {name=l226 lab=dump}
C {lab_pin.sym} 1670 250 0 1 {name=l227 lab=tap1_m3}
C {lab_pin.sym} 1670 220 0 1 {name=l228 lab=vss}
C {asap7/nfet.sym} 1500 320 0 0 {name=Ntap1_mirror3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1480 320 0 0 {name=l229 lab=vbn}
C {lab_pin.sym} 1520 290 0 1 {name=l230 lab=tap1_m3}
C {lab_pin.sym} 1520 350 0 1 {name=l231 lab=tap1_s3_1}
C {lab_pin.sym} 1520 320 0 1 {name=l232 lab=vss}
C {asap7/nfet.sym} 1600 320 0 0 {name=Ntap1_stack3_1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1580 320 0 0 {name=l233 lab=vbn}
C {lab_pin.sym} 1620 290 0 1 {name=l234 lab=tap1_s3_1}
C {lab_pin.sym} 1620 350 0 1 {name=l235 lab=tap1_s3_2}
C {lab_pin.sym} 1620 320 0 1 {name=l236 lab=vss}
C {asap7/nfet.sym} 1700 320 0 0 {name=Ntap1_stack3_2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1680 320 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 1720 290 0 1 {name=l238 lab=tap1_s3_2}
C {lab_pin.sym} 1720 350 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1720 320 0 1 {name=l240 lab=vss}
C {asap7/pfet.sym} 1350 520 0 0 {name=Ntap1_inv3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1330 520 0 0 {name=l241 lab=tap1[3]}
C {lab_pin.sym} 1370 490 0 1 {name=l242 lab=tap1_bar3}
C {lab_pin.sym} 1370 550 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1370 520 0 1 {name=l244 lab=vdd}
C {asap7/nfet.sym} 1350 600 0 0 {name=Ntap1_inv3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1330 600 0 0 {name=l245 lab=tap1[3]}
C {lab_pin.sym} 1370 570 0 1 {name=l246 lab=tap1_bar3}
C {lab_pin.sym} 1370 630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1370 600 0 1 {name=l248 lab=vss}
C {asap7/nfet.sym} 1500 520 0 0 {name=Ntap1_sela3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1480 520 0 0 {name=l249 lab=tap1_sbar}
C {lab_pin.sym} 1520 490 0 1 {name=l250 lab=tap1_ga3}
C {lab_pin.sym} 1520 550 0 1 {name=l251 lab=tap1[3]}
C {lab_pin.sym} 1520 520 0 1 {name=l252 lab=vss}
C {asap7/pfet.sym} 1500 600 0 0 {name=Ntap1_sela3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1480 600 0 0 {name=l253 lab=tap1[5]}
C {lab_pin.sym} 1520 570 0 1 {name=l254 lab=tap1_ga3}
C {lab_pin.sym} 1520 630 0 1 {name=l255 lab=tap1[3]}
C {lab_pin.sym} 1520 600 0 1 {name=l256 lab=vdd}
C {asap7/nfet.sym} 1500 680 0 0 {name=Ntap1_sela3_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1480 680 0 0 {name=l257 lab=tap1[5]}
C {lab_pin.sym} 1520 650 0 1 {name=l258 lab=tap1_ga3}
C {lab_pin.sym} 1520 710 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1520 680 0 1 {name=l260 lab=vss}
C {asap7/nfet.sym} 1650 770 0 0 {name=Ntap1_selb3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1630 770 0 0 {name=l261 lab=tap1[5]}
C {lab_pin.sym} 1670 740 0 1 {name=l262 lab=tap1_gb3}
C {lab_pin.sym} 1670 800 0 1 {name=l263 lab=tap1[3]}
C {lab_pin.sym} 1670 770 0 1 {name=l264 lab=vss}
C {asap7/pfet.sym} 1650 850 0 0 {name=Ntap1_selb3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1630 850 0 0 {name=l265 lab=tap1_sbar}
C {lab_pin.sym} 1670 820 0 1 {name=l266 lab=tap1_gb3}
C {lab_pin.sym} 1670 880 0 1 {name=l267 lab=tap1[3]}
C {lab_pin.sym} 1670 850 0 1 {name=l268 lab=vdd}
C {asap7/nfet.sym} 1650 930 0 0 {name=Ntap1_selb3_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1630 930 0 0 {name=l269 lab=tap1_sbar}
C {lab_pin.sym} 1670 900 0 1 {name=l270 lab=tap1_gb3}
C {lab_pin.sym} 1670 960 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1670 930 0 1 {name=l272 lab=vss}
C {asap7/nfet.sym} 1800 220 0 0 {name=Ntap1_steer_a4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1780 220 0 0 {name=l273 lab=tap1_ga4}
C {lab_pin.sym} 1820 190 0 1 {name=l274 lab=tap1_a}
C {lab_pin.sym} 1820 250 0 1 {name=l275 lab=tap1_m4}
C {lab_pin.sym} 1820 220 0 1 {name=l276 lab=vss}
C {asap7/nfet.sym} 1950 220 0 0 {name=Ntap1_steer_b4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1930 220 0 0 {name=l277 lab=tap1_gb4}
C {lab_pin.sym} 1970 190 0 1 {name=l278 lab=tap1_b}
C {lab_pin.sym} 1970 250 0 1 {name=l279 lab=tap1_m4}
C {lab_pin.sym} 1970 220 0 1 {name=l280 lab=vss}
C {asap7/nfet.sym} 2100 220 0 0 {name=Ntap1_steer_dump4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 2080 220 0 0 {name=l281 lab=tap1_bar4}
C {lab_pin.sym} 2120 190 0 1 {name=l282 lab=dump}
C {lab_pin.sym} 2120 250 0 1 {name=l283 lab=tap1_m4}
C {lab_pin.sym} 2120 220 0 1 {name=l284 lab=vss}
C {asap7/nfet.sym} 1950 320 0 0 {name=Ntap1_mirror4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1930 320 0 0 {name=l285 lab=vbn}
C {lab_pin.sym} 1970 290 0 1 {name=l286 lab=tap1_m4}
C {lab_pin.sym} 1970 350 0 1 {name=l287 lab=tap1_s4_1}
C {lab_pin.sym} 1970 320 0 1 {name=l288 lab=vss}
C {asap7/nfet.sym} 2050 320 0 0 {name=Ntap1_stack4_1 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 2030 320 0 0 {name=l289 lab=vbn}
C {lab_pin.sym} 2070 290 0 1 {name=l290 lab=tap1_s4_1}
C {lab_pin.sym} 2070 350 0 1 {name=l291 lab=tap1_s4_2}
C {lab_pin.sym} 2070 320 0 1 {name=l292 lab=vss}
C {asap7/nfet.sym} 2150 320 0 0 {name=Ntap1_stack4_2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 2130 320 0 0 {name=l293 lab=vbn}
C {lab_pin.sym} 2170 290 0 1 {name=l294 lab=tap1_s4_2}
C {lab_pin.sym} 2170 350 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2170 320 0 1 {name=l296 lab=vss}
C {asap7/pfet.sym} 1800 520 0 0 {name=Ntap1_inv4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 520 0 0 {name=l297 lab=tap1[4]}
C {lab_pin.sym} 1820 490 0 1 {name=l298 lab=tap1_bar4}
C {lab_pin.sym} 1820 550 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l300 lab=vdd}
C {asap7/nfet.sym} 1800 600 0 0 {name=Ntap1_inv4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 600 0 0 {name=l301 lab=tap1[4]}
C {lab_pin.sym} 1820 570 0 1 {name=l302 lab=tap1_bar4}
C {lab_pin.sym} 1820 630 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l304 lab=vss}
C {asap7/nfet.sym} 1950 520 0 0 {name=Ntap1_sela4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1930 520 0 0 {name=l305 lab=tap1_sbar}
C {lab_pin.sym} 1970 490 0 1 {name=l306 lab=tap1_ga4}
C {lab_pin.sym} 1970 550 0 1 {name=l307 lab=tap1[4]}
C {lab_pin.sym} 1970 520 0 1 {name=l308 lab=vss}
C {asap7/pfet.sym} 1950 600 0 0 {name=Ntap1_sela4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1930 600 0 0 {name=l309 lab=tap1[5]}
C {lab_pin.sym} 1970 570 0 1 {name=l310 lab=tap1_ga4}
C {lab_pin.sym} 1970 630 0 1 {name=l311 lab=tap1[4]}
C {lab_pin.sym} 1970 600 0 1 {name=l312 lab=vdd}
C {asap7/nfet.sym} 1950 680 0 0 {name=Ntap1_sela4_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1930 680 0 0 {name=l313 lab=tap1[5]}
C {lab_pin.sym} 1970 650 0 1 {name=l314 lab=tap1_ga4}
C {lab_pin.sym} 1970 710 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1970 680 0 1 {name=l316 lab=vss}
C {asap7/nfet.sym} 2100 770 0 0 {name=Ntap1_selb4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2080 770 0 0 {name=l317 lab=tap1[5]}
C {lab_pin.sym} 2120 740 0 1 {name=l318 lab=tap1_gb4}
C {lab_pin.sym} 2120 800 0 1 {name=l319 lab=tap1[4]}
C {lab_pin.sym} 2120 770 0 1 {name=l320 lab=vss}
C {asap7/pfet.sym} 2100 850 0 0 {name=Ntap1_selb4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2080 850 0 0 {name=l321 lab=tap1_sbar}
C {lab_pin.sym} 2120 820 0 1 {name=l322 lab=tap1_gb4}
C {lab_pin.sym} 2120 880 0 1 {name=l323 lab=tap1[4]}
C {lab_pin.sym} 2120 850 0 1 {name=l324 lab=vdd}
C {asap7/nfet.sym} 2100 930 0 0 {name=Ntap1_selb4_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2080 930 0 0 {name=l325 lab=tap1_sbar}
C {lab_pin.sym} 2120 900 0 1 {name=l326 lab=tap1_gb4}
C {lab_pin.sym} 2120 960 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 2120 930 0 1 {name=l328 lab=vss}
C {asap7/pfet.sym} 2300 300 0 0 {name=Ntap1_invs_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2280 300 0 0 {name=l329 lab=tap1[5]}
C {lab_pin.sym} 2320 270 0 1 {name=l330 lab=tap1_sbar}
C {lab_pin.sym} 2320 330 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2320 300 0 1 {name=l332 lab=vdd}
C {asap7/nfet.sym} 2300 380 0 0 {name=Ntap1_invs_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2280 380 0 0 {name=l333 lab=tap1[5]}
C {lab_pin.sym} 2320 350 0 1 {name=l334 lab=tap1_sbar}
C {lab_pin.sym} 2320 410 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2320 380 0 1 {name=l336 lab=vss}
T {tap 2 pairs} 2400 -70 0 0 0.3 0.3 {}
T {pair a serves sign 0 and pair b sign 1, so their gate to drain feedthrough cancels} 2400 -50 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=Ntap2_a_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2380 0 0 0 {name=l337 lab=d2p}
C {lab_pin.sym} 2420 -30 0 1 {name=l338 lab=outp}
C {lab_pin.sym} 2420 30 0 1 {name=l339 lab=tap2_a}
C {lab_pin.sym} 2420 0 0 1 {name=l340 lab=vss}
T {5 fins: 0.36 fF on each data input} 2425 20 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2550 0 0 0 {name=Ntap2_a_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2530 0 0 0 {name=l341 lab=d2n}
C {lab_pin.sym} 2570 -30 0 1 {name=l342 lab=outn}
C {lab_pin.sym} 2570 30 0 1 {name=l343 lab=tap2_a}
C {lab_pin.sym} 2570 0 0 1 {name=l344 lab=vss}
C {asap7/nfet.sym} 2700 0 0 0 {name=Ntap2_b_p model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2680 0 0 0 {name=l345 lab=d2p}
C {lab_pin.sym} 2720 -30 0 1 {name=l346 lab=outn}
C {lab_pin.sym} 2720 30 0 1 {name=l347 lab=tap2_b}
C {lab_pin.sym} 2720 0 0 1 {name=l348 lab=vss}
C {asap7/nfet.sym} 2850 0 0 0 {name=Ntap2_b_n model=nmos_slvt nfin=5 l=20n}
C {lab_pin.sym} 2830 0 0 0 {name=l349 lab=d2n}
C {lab_pin.sym} 2870 -30 0 1 {name=l350 lab=outp}
C {lab_pin.sym} 2870 30 0 1 {name=l351 lab=tap2_b}
C {lab_pin.sym} 2870 0 0 1 {name=l352 lab=vss}
T {tap 2 DAC: mirrors of 1.6 uA a unit from vbn, steered to pair a, pair b or the dump} 2400 130 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 2400 220 0 0 {name=Ntap2_steer_a0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2380 220 0 0 {name=l353 lab=tap2_ga0}
C {lab_pin.sym} 2420 190 0 1 {name=l354 lab=tap2_a}
C {lab_pin.sym} 2420 250 0 1 {name=l355 lab=tap2_m0}
C {lab_pin.sym} 2420 220 0 1 {name=l356 lab=vss}
T {1.6 uA a fin} 2425 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2550 220 0 0 {name=Ntap2_steer_b0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2530 220 0 0 {name=l357 lab=tap2_gb0}
C {lab_pin.sym} 2570 190 0 1 {name=l358 lab=tap2_b}
C {lab_pin.sym} 2570 250 0 1 {name=l359 lab=tap2_m0}
C {lab_pin.sym} 2570 220 0 1 {name=l360 lab=vss}
C {asap7/nfet.sym} 2700 220 0 0 {name=Ntap2_steer_dump0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2680 220 0 0 {name=l361 lab=tap2_bar0}
C {lab_pin.sym} 2720 190 0 1 {name=l362 lab=dump}
C {lab_pin.sym} 2720 250 0 1 {name=l363 lab=tap2_m0}
C {lab_pin.sym} 2720 220 0 1 {name=l364 lab=vss}
C {asap7/nfet.sym} 2550 320 0 0 {name=Ntap2_mirror0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2530 320 0 0 {name=l365 lab=vbn}
C {lab_pin.sym} 2570 290 0 1 {name=l366 lab=tap2_m0}
C {lab_pin.sym} 2570 350 0 1 {name=l367 lab=tap2_s0_1}
C {lab_pin.sym} 2570 320 0 1 {name=l368 lab=vss}
T {three in series: 1.6 uA a fin} 2575 340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2650 320 0 0 {name=Ntap2_stack0_1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2630 320 0 0 {name=l369 lab=vbn}
C {lab_pin.sym} 2670 290 0 1 {name=l370 lab=tap2_s0_1}
C {lab_pin.sym} 2670 350 0 1 {name=l371 lab=tap2_s0_2}
C {lab_pin.sym} 2670 320 0 1 {name=l372 lab=vss}
C {asap7/nfet.sym} 2750 320 0 0 {name=Ntap2_stack0_2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2730 320 0 0 {name=l373 lab=vbn}
C {lab_pin.sym} 2770 290 0 1 {name=l374 lab=tap2_s0_2}
C {lab_pin.sym} 2770 350 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2770 320 0 1 {name=l376 lab=vss}
C {asap7/pfet.sym} 2400 520 0 0 {name=Ntap2_inv0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 520 0 0 {name=l377 lab=tap2[0]}
C {lab_pin.sym} 2420 490 0 1 {name=l378 lab=tap2_bar0}
C {lab_pin.sym} 2420 550 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 2420 520 0 1 {name=l380 lab=vdd}
C {asap7/nfet.sym} 2400 600 0 0 {name=Ntap2_inv0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 600 0 0 {name=l381 lab=tap2[0]}
C {lab_pin.sym} 2420 570 0 1 {name=l382 lab=tap2_bar0}
C {lab_pin.sym} 2420 630 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l384 lab=vss}
C {asap7/nfet.sym} 2550 520 0 0 {name=Ntap2_sela0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2530 520 0 0 {name=l385 lab=tap2_sbar}
C {lab_pin.sym} 2570 490 0 1 {name=l386 lab=tap2_ga0}
C {lab_pin.sym} 2570 550 0 1 {name=l387 lab=tap2[0]}
C {lab_pin.sym} 2570 520 0 1 {name=l388 lab=vss}
C {asap7/pfet.sym} 2550 600 0 0 {name=Ntap2_sela0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2530 600 0 0 {name=l389 lab=tap2[5]}
C {lab_pin.sym} 2570 570 0 1 {name=l390 lab=tap2_ga0}
C {lab_pin.sym} 2570 630 0 1 {name=l391 lab=tap2[0]}
C {lab_pin.sym} 2570 600 0 1 {name=l392 lab=vdd}
C {asap7/nfet.sym} 2550 680 0 0 {name=Ntap2_sela0_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2530 680 0 0 {name=l393 lab=tap2[5]}
C {lab_pin.sym} 2570 650 0 1 {name=l394 lab=tap2_ga0}
C {lab_pin.sym} 2570 710 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 2570 680 0 1 {name=l396 lab=vss}
C {asap7/nfet.sym} 2700 770 0 0 {name=Ntap2_selb0_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2680 770 0 0 {name=l397 lab=tap2[5]}
C {lab_pin.sym} 2720 740 0 1 {name=l398 lab=tap2_gb0}
C {lab_pin.sym} 2720 800 0 1 {name=l399 lab=tap2[0]}
C {lab_pin.sym} 2720 770 0 1 {name=l400 lab=vss}
C {asap7/pfet.sym} 2700 850 0 0 {name=Ntap2_selb0_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2680 850 0 0 {name=l401 lab=tap2_sbar}
C {lab_pin.sym} 2720 820 0 1 {name=l402 lab=tap2_gb0}
C {lab_pin.sym} 2720 880 0 1 {name=l403 lab=tap2[0]}
C {lab_pin.sym} 2720 850 0 1 {name=l404 lab=vdd}
C {asap7/nfet.sym} 2700 930 0 0 {name=Ntap2_selb0_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2680 930 0 0 {name=l405 lab=tap2_sbar}
C {lab_pin.sym} 2720 900 0 1 {name=l406 lab=tap2_gb0}
C {lab_pin.sym} 2720 960 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2720 930 0 1 {name=l408 lab=vss}
C {asap7/nfet.sym} 2850 220 0 0 {name=Ntap2_steer_a1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2830 220 0 0 {name=l409 lab=tap2_ga1}
C {lab_pin.sym} 2870 190 0 1 {name=l410 lab=tap2_a}
C {lab_pin.sym} 2870 250 0 1 {name=l411 lab=tap2_m1}
C {lab_pin.sym} 2870 220 0 1 {name=l412 lab=vss}
C {asap7/nfet.sym} 3000 220 0 0 {name=Ntap2_steer_b1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2980 220 0 0 {name=l413 lab=tap2_gb1}
C {lab_pin.sym} 3020 190 0 1 {name=l414 lab=tap2_b}
C {lab_pin.sym} 3020 250 0 1 {name=l415 lab=tap2_m1}
C {lab_pin.sym} 3020 220 0 1 {name=l416 lab=vss}
C {asap7/nfet.sym} 3150 220 0 0 {name=Ntap2_steer_dump1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3130 220 0 0 {name=l417 lab=tap2_bar1}
C {lab_pin.sym} 3170 190 0 1 {name=l418 lab=dump}
C {lab_pin.sym} 3170 250 0 1 {name=l419 lab=tap2_m1}
C {lab_pin.sym} 3170 220 0 1 {name=l420 lab=vss}
C {asap7/nfet.sym} 3000 320 0 0 {name=Ntap2_mirror1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2980 320 0 0 {name=l421 lab=vbn}
C {lab_pin.sym} 3020 290 0 1 {name=l422 lab=tap2_m1}
C {lab_pin.sym} 3020 350 0 1 {name=l423 lab=tap2_s1_1}
C {lab_pin.sym} 3020 320 0 1 {name=l424 lab=vss}
C {asap7/nfet.sym} 3100 320 0 0 {name=Ntap2_stack1_1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3080 320 0 0 {name=l425 lab=vbn}
C {lab_pin.sym} 3120 290 0 1 {name=l426 lab=tap2_s1_1}
C {lab_pin.sym} 3120 350 0 1 {name=l427 lab=tap2_s1_2}
C {lab_pin.sym} 3120 320 0 1 {name=l428 lab=vss}
C {asap7/nfet.sym} 3200 320 0 0 {name=Ntap2_stack1_2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3180 320 0 0 {name=l429 lab=vbn}
C {lab_pin.sym} 3220 290 0 1 {name=l430 lab=tap2_s1_2}
C {lab_pin.sym} 3220 350 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 3220 320 0 1 {name=l432 lab=vss}
C {asap7/pfet.sym} 2850 520 0 0 {name=Ntap2_inv1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2830 520 0 0 {name=l433 lab=tap2[1]}
C {lab_pin.sym} 2870 490 0 1 {name=l434 lab=tap2_bar1}
C {lab_pin.sym} 2870 550 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 2870 520 0 1 {name=l436 lab=vdd}
C {asap7/nfet.sym} 2850 600 0 0 {name=Ntap2_inv1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2830 600 0 0 {name=l437 lab=tap2[1]}
C {lab_pin.sym} 2870 570 0 1 {name=l438 lab=tap2_bar1}
C {lab_pin.sym} 2870 630 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 2870 600 0 1 {name=l440 lab=vss}
C {asap7/nfet.sym} 3000 520 0 0 {name=Ntap2_sela1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2980 520 0 0 {name=l441 lab=tap2_sbar}
C {lab_pin.sym} 3020 490 0 1 {name=l442 lab=tap2_ga1}
C {lab_pin.sym} 3020 550 0 1 {name=l443 lab=tap2[1]}
C {lab_pin.sym} 3020 520 0 1 {name=l444 lab=vss}
C {asap7/pfet.sym} 3000 600 0 0 {name=Ntap2_sela1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2980 600 0 0 {name=l445 lab=tap2[5]}
C {lab_pin.sym} 3020 570 0 1 {name=l446 lab=tap2_ga1}
C {lab_pin.sym} 3020 630 0 1 {name=l447 lab=tap2[1]}
C {lab_pin.sym} 3020 600 0 1 {name=l448 lab=vdd}
C {asap7/nfet.sym} 3000 680 0 0 {name=Ntap2_sela1_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2980 680 0 0 {name=l449 lab=tap2[5]}
C {lab_pin.sym} 3020 650 0 1 {name=l450 lab=tap2_ga1}
C {lab_pin.sym} 3020 710 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 3020 680 0 1 {name=l452 lab=vss}
C {asap7/nfet.sym} 3150 770 0 0 {name=Ntap2_selb1_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3130 770 0 0 {name=l453 lab=tap2[5]}
C {lab_pin.sym} 3170 740 0 1 {name=l454 lab=tap2_gb1}
C {lab_pin.sym} 3170 800 0 1 {name=l455 lab=tap2[1]}
C {lab_pin.sym} 3170 770 0 1 {name=l456 lab=vss}
C {asap7/pfet.sym} 3150 850 0 0 {name=Ntap2_selb1_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3130 850 0 0 {name=l457 lab=tap2_sbar}
C {lab_pin.sym} 3170 820 0 1 {name=l458 lab=tap2_gb1}
C {lab_pin.sym} 3170 880 0 1 {name=l459 lab=tap2[1]}
C {lab_pin.sym} 3170 850 0 1 {name=l460 lab=vdd}
C {asap7/nfet.sym} 3150 930 0 0 {name=Ntap2_selb1_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3130 930 0 0 {name=l461 lab=tap2_sbar}
C {lab_pin.sym} 3170 900 0 1 {name=l462 lab=tap2_gb1}
C {lab_pin.sym} 3170 960 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 3170 930 0 1 {name=l464 lab=vss}
C {asap7/nfet.sym} 3300 220 0 0 {name=Ntap2_steer_a2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3280 220 0 0 {name=l465 lab=tap2_ga2}
C {lab_pin.sym} 3320 190 0 1 {name=l466 lab=tap2_a}
C {lab_pin.sym} 3320 250 0 1 {name=l467 lab=tap2_m2}
C {lab_pin.sym} 3320 220 0 1 {name=l468 lab=vss}
C {asap7/nfet.sym} 3450 220 0 0 {name=Ntap2_steer_b2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3430 220 0 0 {name=l469 lab=tap2_gb2}
C {lab_pin.sym} 3470 190 0 1 {name=l470 lab=tap2_b}
C {lab_pin.sym} 3470 250 0 1 {name=l471 lab=tap2_m2}
C {lab_pin.sym} 3470 220 0 1 {name=l472 lab=vss}
C {asap7/nfet.sym} 3600 220 0 0 {name=Ntap2_steer_dump2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3580 220 0 0 {name=l473 lab=tap2_bar2}
C {lab_pin.sym} 3620 190 0 1 {name=l474 lab=dump}
C {lab_pin.sym} 3620 250 0 1 {name=l475 lab=tap2_m2}
C {lab_pin.sym} 3620 220 0 1 {name=l476 lab=vss}
C {asap7/nfet.sym} 3450 320 0 0 {name=Ntap2_mirror2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3430 320 0 0 {name=l477 lab=vbn}
C {lab_pin.sym} 3470 290 0 1 {name=l478 lab=tap2_m2}
C {lab_pin.sym} 3470 350 0 1 {name=l479 lab=tap2_s2_1}
C {lab_pin.sym} 3470 320 0 1 {name=l480 lab=vss}
C {asap7/nfet.sym} 3550 320 0 0 {name=Ntap2_stack2_1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3530 320 0 0 {name=l481 lab=vbn}
C {lab_pin.sym} 3570 290 0 1 {name=l482 lab=tap2_s2_1}
C {lab_pin.sym} 3570 350 0 1 {name=l483 lab=tap2_s2_2}
C {lab_pin.sym} 3570 320 0 1 {name=l484 lab=vss}
C {asap7/nfet.sym} 3650 320 0 0 {name=Ntap2_stack2_2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3630 320 0 0 {name=l485 lab=vbn}
C {lab_pin.sym} 3670 290 0 1 {name=l486 lab=tap2_s2_2}
C {lab_pin.sym} 3670 350 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 3670 320 0 1 {name=l488 lab=vss}
C {asap7/pfet.sym} 3300 520 0 0 {name=Ntap2_inv2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3280 520 0 0 {name=l489 lab=tap2[2]}
C {lab_pin.sym} 3320 490 0 1 {name=l490 lab=tap2_bar2}
C {lab_pin.sym} 3320 550 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 3320 520 0 1 {name=l492 lab=vdd}
C {asap7/nfet.sym} 3300 600 0 0 {name=Ntap2_inv2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3280 600 0 0 {name=l493 lab=tap2[2]}
C {lab_pin.sym} 3320 570 0 1 {name=l494 lab=tap2_bar2}
C {lab_pin.sym} 3320 630 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l496 lab=vss}
C {asap7/nfet.sym} 3450 520 0 0 {name=Ntap2_sela2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3430 520 0 0 {name=l497 lab=tap2_sbar}
C {lab_pin.sym} 3470 490 0 1 {name=l498 lab=tap2_ga2}
C {lab_pin.sym} 3470 550 0 1 {name=l499 lab=tap2[2]}
C {lab_pin.sym} 3470 520 0 1 {name=l500 lab=vss}
C {asap7/pfet.sym} 3450 600 0 0 {name=Ntap2_sela2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3430 600 0 0 {name=l501 lab=tap2[5]}
C {lab_pin.sym} 3470 570 0 1 {name=l502 lab=tap2_ga2}
C {lab_pin.sym} 3470 630 0 1 {name=l503 lab=tap2[2]}
C {lab_pin.sym} 3470 600 0 1 {name=l504 lab=vdd}
C {asap7/nfet.sym} 3450 680 0 0 {name=Ntap2_sela2_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3430 680 0 0 {name=l505 lab=tap2[5]}
C {lab_pin.sym} 3470 650 0 1 {name=l506 lab=tap2_ga2}
C {lab_pin.sym} 3470 710 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 3470 680 0 1 {name=l508 lab=vss}
C {asap7/nfet.sym} 3600 770 0 0 {name=Ntap2_selb2_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3580 770 0 0 {name=l509 lab=tap2[5]}
C {lab_pin.sym} 3620 740 0 1 {name=l510 lab=tap2_gb2}
C {lab_pin.sym} 3620 800 0 1 {name=l511 lab=tap2[2]}
C {lab_pin.sym} 3620 770 0 1 {name=l512 lab=vss}
C {asap7/pfet.sym} 3600 850 0 0 {name=Ntap2_selb2_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3580 850 0 0 {name=l513 lab=tap2_sbar}
C {lab_pin.sym} 3620 820 0 1 {name=l514 lab=tap2_gb2}
C {lab_pin.sym} 3620 880 0 1 {name=l515 lab=tap2[2]}
C {lab_pin.sym} 3620 850 0 1 {name=l516 lab=vdd}
C {asap7/nfet.sym} 3600 930 0 0 {name=Ntap2_selb2_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3580 930 0 0 {name=l517 lab=tap2_sbar}
C {lab_pin.sym} 3620 900 0 1 {name=l518 lab=tap2_gb2}
C {lab_pin.sym} 3620 960 0 1 {name=l519 lab=vss}
C {lab_pin.sym} 3620 930 0 1 {name=l520 lab=vss}
C {asap7/nfet.sym} 3750 220 0 0 {name=Ntap2_steer_a3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3730 220 0 0 {name=l521 lab=tap2_ga3}
C {lab_pin.sym} 3770 190 0 1 {name=l522 lab=tap2_a}
C {lab_pin.sym} 3770 250 0 1 {name=l523 lab=tap2_m3}
C {lab_pin.sym} 3770 220 0 1 {name=l524 lab=vss}
C {asap7/nfet.sym} 3900 220 0 0 {name=Ntap2_steer_b3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3880 220 0 0 {name=l525 lab=tap2_gb3}
C {lab_pin.sym} 3920 190 0 1 {name=l526 lab=tap2_b}
C {lab_pin.sym} 3920 250 0 1 {name=l527 lab=tap2_m3}
C {lab_pin.sym} 3920 220 0 1 {name=l528 lab=vss}
C {asap7/nfet.sym} 4050 220 0 0 {name=Ntap2_steer_dump3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 4030 220 0 0 {name=l529 lab=tap2_bar3}
C {lab_pin.sym} 4070 190 0 1 {name=l530 lab=dump}
C {lab_pin.sym} 4070 250 0 1 {name=l531 lab=tap2_m3}
C {lab_pin.sym} 4070 220 0 1 {name=l532 lab=vss}
C {asap7/nfet.sym} 3900 320 0 0 {name=Ntap2_mirror3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3880 320 0 0 {name=l533 lab=vbn}
C {lab_pin.sym} 3920 290 0 1 {name=l534 lab=tap2_m3}
C {lab_pin.sym} 3920 350 0 1 {name=l535 lab=tap2_s3_1}
C {lab_pin.sym} 3920 320 0 1 {name=l536 lab=vss}
C {asap7/nfet.sym} 4000 320 0 0 {name=Ntap2_stack3_1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3980 320 0 0 {name=l537 lab=vbn}
C {lab_pin.sym} 4020 290 0 1 {name=l538 lab=tap2_s3_1}
C {lab_pin.sym} 4020 350 0 1 {name=l539 lab=tap2_s3_2}
C {lab_pin.sym} 4020 320 0 1 {name=l540 lab=vss}
C {asap7/nfet.sym} 4100 320 0 0 {name=Ntap2_stack3_2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 4080 320 0 0 {name=l541 lab=vbn}
C {lab_pin.sym} 4120 290 0 1 {name=l542 lab=tap2_s3_2}
C {lab_pin.sym} 4120 350 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 4120 320 0 1 {name=l544 lab=vss}
C {asap7/pfet.sym} 3750 520 0 0 {name=Ntap2_inv3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3730 520 0 0 {name=l545 lab=tap2[3]}
C {lab_pin.sym} 3770 490 0 1 {name=l546 lab=tap2_bar3}
C {lab_pin.sym} 3770 550 0 1 {name=l547 lab=vdd}
C {lab_pin.sym} 3770 520 0 1 {name=l548 lab=vdd}
C {asap7/nfet.sym} 3750 600 0 0 {name=Ntap2_inv3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3730 600 0 0 {name=l549 lab=tap2[3]}
C {lab_pin.sym} 3770 570 0 1 {name=l550 lab=tap2_bar3}
C {lab_pin.sym} 3770 630 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 3770 600 0 1 {name=l552 lab=vss}
C {asap7/nfet.sym} 3900 520 0 0 {name=Ntap2_sela3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3880 520 0 0 {name=l553 lab=tap2_sbar}
C {lab_pin.sym} 3920 490 0 1 {name=l554 lab=tap2_ga3}
C {lab_pin.sym} 3920 550 0 1 {name=l555 lab=tap2[3]}
C {lab_pin.sym} 3920 520 0 1 {name=l556 lab=vss}
C {asap7/pfet.sym} 3900 600 0 0 {name=Ntap2_sela3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3880 600 0 0 {name=l557 lab=tap2[5]}
C {lab_pin.sym} 3920 570 0 1 {name=l558 lab=tap2_ga3}
C {lab_pin.sym} 3920 630 0 1 {name=l559 lab=tap2[3]}
C {lab_pin.sym} 3920 600 0 1 {name=l560 lab=vdd}
C {asap7/nfet.sym} 3900 680 0 0 {name=Ntap2_sela3_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3880 680 0 0 {name=l561 lab=tap2[5]}
C {lab_pin.sym} 3920 650 0 1 {name=l562 lab=tap2_ga3}
C {lab_pin.sym} 3920 710 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 3920 680 0 1 {name=l564 lab=vss}
C {asap7/nfet.sym} 4050 770 0 0 {name=Ntap2_selb3_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4030 770 0 0 {name=l565 lab=tap2[5]}
C {lab_pin.sym} 4070 740 0 1 {name=l566 lab=tap2_gb3}
C {lab_pin.sym} 4070 800 0 1 {name=l567 lab=tap2[3]}
C {lab_pin.sym} 4070 770 0 1 {name=l568 lab=vss}
C {asap7/pfet.sym} 4050 850 0 0 {name=Ntap2_selb3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4030 850 0 0 {name=l569 lab=tap2_sbar}
C {lab_pin.sym} 4070 820 0 1 {name=l570 lab=tap2_gb3}
C {lab_pin.sym} 4070 880 0 1 {name=l571 lab=tap2[3]}
C {lab_pin.sym} 4070 850 0 1 {name=l572 lab=vdd}
C {asap7/nfet.sym} 4050 930 0 0 {name=Ntap2_selb3_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4030 930 0 0 {name=l573 lab=tap2_sbar}
C {lab_pin.sym} 4070 900 0 1 {name=l574 lab=tap2_gb3}
C {lab_pin.sym} 4070 960 0 1 {name=l575 lab=vss}
C {lab_pin.sym} 4070 930 0 1 {name=l576 lab=vss}
C {asap7/nfet.sym} 4200 220 0 0 {name=Ntap2_steer_a4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4180 220 0 0 {name=l577 lab=tap2_ga4}
C {lab_pin.sym} 4220 190 0 1 {name=l578 lab=tap2_a}
C {lab_pin.sym} 4220 250 0 1 {name=l579 lab=tap2_m4}
C {lab_pin.sym} 4220 220 0 1 {name=l580 lab=vss}
C {asap7/nfet.sym} 4350 220 0 0 {name=Ntap2_steer_b4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4330 220 0 0 {name=l581 lab=tap2_gb4}
C {lab_pin.sym} 4370 190 0 1 {name=l582 lab=tap2_b}
C {lab_pin.sym} 4370 250 0 1 {name=l583 lab=tap2_m4}
C {lab_pin.sym} 4370 220 0 1 {name=l584 lab=vss}
C {asap7/nfet.sym} 4500 220 0 0 {name=Ntap2_steer_dump4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4480 220 0 0 {name=l585 lab=tap2_bar4}
C {lab_pin.sym} 4520 190 0 1 {name=l586 lab=dump}
C {lab_pin.sym} 4520 250 0 1 {name=l587 lab=tap2_m4}
C {lab_pin.sym} 4520 220 0 1 {name=l588 lab=vss}
C {asap7/nfet.sym} 4350 320 0 0 {name=Ntap2_mirror4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 4330 320 0 0 {name=l589 lab=vbn}
C {lab_pin.sym} 4370 290 0 1 {name=l590 lab=tap2_m4}
C {lab_pin.sym} 4370 350 0 1 {name=l591 lab=tap2_s4_1}
C {lab_pin.sym} 4370 320 0 1 {name=l592 lab=vss}
C {asap7/nfet.sym} 4450 320 0 0 {name=Ntap2_stack4_1 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 4430 320 0 0 {name=l593 lab=vbn}
C {lab_pin.sym} 4470 290 0 1 {name=l594 lab=tap2_s4_1}
C {lab_pin.sym} 4470 350 0 1 {name=l595 lab=tap2_s4_2}
C {lab_pin.sym} 4470 320 0 1 {name=l596 lab=vss}
C {asap7/nfet.sym} 4550 320 0 0 {name=Ntap2_stack4_2 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 4530 320 0 0 {name=l597 lab=vbn}
C {lab_pin.sym} 4570 290 0 1 {name=l598 lab=tap2_s4_2}
C {lab_pin.sym} 4570 350 0 1 {name=l599 lab=vss}
C {lab_pin.sym} 4570 320 0 1 {name=l600 lab=vss}
C {asap7/pfet.sym} 4200 520 0 0 {name=Ntap2_inv4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4180 520 0 0 {name=l601 lab=tap2[4]}
C {lab_pin.sym} 4220 490 0 1 {name=l602 lab=tap2_bar4}
C {lab_pin.sym} 4220 550 0 1 {name=l603 lab=vdd}
C {lab_pin.sym} 4220 520 0 1 {name=l604 lab=vdd}
C {asap7/nfet.sym} 4200 600 0 0 {name=Ntap2_inv4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4180 600 0 0 {name=l605 lab=tap2[4]}
C {lab_pin.sym} 4220 570 0 1 {name=l606 lab=tap2_bar4}
C {lab_pin.sym} 4220 630 0 1 {name=l607 lab=vss}
C {lab_pin.sym} 4220 600 0 1 {name=l608 lab=vss}
C {asap7/nfet.sym} 4350 520 0 0 {name=Ntap2_sela4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4330 520 0 0 {name=l609 lab=tap2_sbar}
C {lab_pin.sym} 4370 490 0 1 {name=l610 lab=tap2_ga4}
C {lab_pin.sym} 4370 550 0 1 {name=l611 lab=tap2[4]}
C {lab_pin.sym} 4370 520 0 1 {name=l612 lab=vss}
C {asap7/pfet.sym} 4350 600 0 0 {name=Ntap2_sela4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4330 600 0 0 {name=l613 lab=tap2[5]}
C {lab_pin.sym} 4370 570 0 1 {name=l614 lab=tap2_ga4}
C {lab_pin.sym} 4370 630 0 1 {name=l615 lab=tap2[4]}
C {lab_pin.sym} 4370 600 0 1 {name=l616 lab=vdd}
C {asap7/nfet.sym} 4350 680 0 0 {name=Ntap2_sela4_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4330 680 0 0 {name=l617 lab=tap2[5]}
C {lab_pin.sym} 4370 650 0 1 {name=l618 lab=tap2_ga4}
C {lab_pin.sym} 4370 710 0 1 {name=l619 lab=vss}
C {lab_pin.sym} 4370 680 0 1 {name=l620 lab=vss}
C {asap7/nfet.sym} 4500 770 0 0 {name=Ntap2_selb4_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4480 770 0 0 {name=l621 lab=tap2[5]}
C {lab_pin.sym} 4520 740 0 1 {name=l622 lab=tap2_gb4}
C {lab_pin.sym} 4520 800 0 1 {name=l623 lab=tap2[4]}
C {lab_pin.sym} 4520 770 0 1 {name=l624 lab=vss}
C {asap7/pfet.sym} 4500 850 0 0 {name=Ntap2_selb4_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4480 850 0 0 {name=l625 lab=tap2_sbar}
C {lab_pin.sym} 4520 820 0 1 {name=l626 lab=tap2_gb4}
C {lab_pin.sym} 4520 880 0 1 {name=l627 lab=tap2[4]}
C {lab_pin.sym} 4520 850 0 1 {name=l628 lab=vdd}
C {asap7/nfet.sym} 4500 930 0 0 {name=Ntap2_selb4_clear model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4480 930 0 0 {name=l629 lab=tap2_sbar}
C {lab_pin.sym} 4520 900 0 1 {name=l630 lab=tap2_gb4}
C {lab_pin.sym} 4520 960 0 1 {name=l631 lab=vss}
C {lab_pin.sym} 4520 930 0 1 {name=l632 lab=vss}
C {asap7/pfet.sym} 4700 300 0 0 {name=Ntap2_invs_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4680 300 0 0 {name=l633 lab=tap2[5]}
C {lab_pin.sym} 4720 270 0 1 {name=l634 lab=tap2_sbar}
C {lab_pin.sym} 4720 330 0 1 {name=l635 lab=vdd}
C {lab_pin.sym} 4720 300 0 1 {name=l636 lab=vdd}
C {asap7/nfet.sym} 4700 380 0 0 {name=Ntap2_invs_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4680 380 0 0 {name=l637 lab=tap2[5]}
C {lab_pin.sym} 4720 350 0 1 {name=l638 lab=tap2_sbar}
C {lab_pin.sym} 4720 410 0 1 {name=l639 lab=vss}
C {lab_pin.sym} 4720 380 0 1 {name=l640 lab=vss}

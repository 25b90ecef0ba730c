v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch  StrongARM slicer with signed threshold DAC} -400 -900 0 0 0.4 0.4 {}
T {outp falls when inp - inn exceeds the threshold, both outputs high while clk is low} -400 -860 0 0 0.25 0.25 {}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -750 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -690 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -660 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -630 0 0 {name=p6 lab=dac[7:0]}
C {ipin.sym} -400 -600 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -570 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=vss}
T {latch core} 0 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -700 0 0 {name=Nresetp model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} -20 -700 0 0 {name=l1 lab=clk}
N 20 -730 80 -730 {lab=outp}
C {lab_pin.sym} 80 -730 0 1 {name=l2 lab=outp}
N 20 -700 80 -700 {lab=vdd}
C {lab_pin.sym} 80 -700 0 1 {name=l3 lab=vdd}
N 20 -670 80 -670 {lab=vdd}
C {lab_pin.sym} 80 -670 0 1 {name=l4 lab=vdd}
T {resets outp within half a period at ss_hot} 170 -712 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -550 0 0 {name=Npullp model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -20 -550 0 0 {name=l5 lab=outn}
N 20 -580 80 -580 {lab=outp}
C {lab_pin.sym} 80 -580 0 1 {name=l6 lab=outp}
N 20 -550 80 -550 {lab=vdd}
C {lab_pin.sym} 80 -550 0 1 {name=l7 lab=vdd}
N 20 -520 80 -520 {lab=vdd}
C {lab_pin.sym} 80 -520 0 1 {name=l8 lab=vdd}
T {restores the losing output quickly} 170 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 -400 0 0 {name=Ncrossp model=nmos_slvt nfin=10 l=20n}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=outn}
N 20 -430 80 -430 {lab=outp}
C {lab_pin.sym} 80 -430 0 1 {name=l10 lab=outp}
N 20 -400 80 -400 {lab=vss}
C {lab_pin.sym} 80 -400 0 1 {name=l11 lab=vss}
N 20 -370 80 -370 {lab=xp}
C {lab_pin.sym} 80 -370 0 1 {name=l12 lab=xp}
T {regeneration gain at ss_hot} 170 -412 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -250 0 0 {name=Nprechp model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} -20 -250 0 0 {name=l13 lab=clk}
N 20 -280 80 -280 {lab=xp}
C {lab_pin.sym} 80 -280 0 1 {name=l14 lab=xp}
N 20 -250 80 -250 {lab=vdd}
C {lab_pin.sym} 80 -250 0 1 {name=l15 lab=vdd}
N 20 -220 80 -220 {lab=vdd}
C {lab_pin.sym} 80 -220 0 1 {name=l16 lab=vdd}
T {3 fins: also recharges the idle bank drains} 170 -262 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Ninp model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -20 -100 0 0 {name=l17 lab=inp}
N 20 -130 80 -130 {lab=xp}
C {lab_pin.sym} 80 -130 0 1 {name=l18 lab=xp}
N 20 -100 80 -100 {lab=vss}
C {lab_pin.sym} 80 -100 0 1 {name=l19 lab=vss}
N 20 -70 80 -70 {lab=tail}
C {lab_pin.sym} 80 -70 0 1 {name=l20 lab=tail}
T {4 fins: kickback under 5 mV at 150 mV in} 170 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 50 0 0 {name=Ntail model=nmos_slvt nfin=28 l=20n}
C {lab_pin.sym} -20 50 0 0 {name=l21 lab=clk}
N 20 20 80 20 {lab=tail}
C {lab_pin.sym} 80 20 0 1 {name=l22 lab=tail}
N 20 50 80 50 {lab=vss}
C {lab_pin.sym} 80 50 0 1 {name=l23 lab=vss}
N 20 80 80 80 {lab=vss}
C {lab_pin.sym} 80 80 0 1 {name=l24 lab=vss}
T {fast integration, most of the speed at ss} 170 38 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 -700 0 0 {name=Nresetn model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 580 -700 0 0 {name=l25 lab=clk}
N 620 -730 680 -730 {lab=outn}
C {lab_pin.sym} 680 -730 0 1 {name=l26 lab=outn}
N 620 -700 680 -700 {lab=vdd}
C {lab_pin.sym} 680 -700 0 1 {name=l27 lab=vdd}
N 620 -670 680 -670 {lab=vdd}
C {lab_pin.sym} 680 -670 0 1 {name=l28 lab=vdd}
C {asap7/pfet.sym} 600 -550 0 0 {name=Npulln model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 580 -550 0 0 {name=l29 lab=outp}
N 620 -580 680 -580 {lab=outn}
C {lab_pin.sym} 680 -580 0 1 {name=l30 lab=outn}
N 620 -550 680 -550 {lab=vdd}
C {lab_pin.sym} 680 -550 0 1 {name=l31 lab=vdd}
N 620 -520 680 -520 {lab=vdd}
C {lab_pin.sym} 680 -520 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 600 -400 0 0 {name=Ncrossn model=nmos_slvt nfin=10 l=20n}
C {lab_pin.sym} 580 -400 0 0 {name=l33 lab=outp}
N 620 -430 680 -430 {lab=outn}
C {lab_pin.sym} 680 -430 0 1 {name=l34 lab=outn}
N 620 -400 680 -400 {lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l35 lab=vss}
N 620 -370 680 -370 {lab=xn}
C {lab_pin.sym} 680 -370 0 1 {name=l36 lab=xn}
C {asap7/pfet.sym} 600 -250 0 0 {name=Nprechn model=pmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 580 -250 0 0 {name=l37 lab=clk}
N 620 -280 680 -280 {lab=xn}
C {lab_pin.sym} 680 -280 0 1 {name=l38 lab=xn}
N 620 -250 680 -250 {lab=vdd}
C {lab_pin.sym} 680 -250 0 1 {name=l39 lab=vdd}
N 620 -220 680 -220 {lab=vdd}
C {lab_pin.sym} 680 -220 0 1 {name=l40 lab=vdd}
C {asap7/nfet.sym} 600 -100 0 0 {name=Ninn model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 580 -100 0 0 {name=l41 lab=inn}
N 620 -130 680 -130 {lab=xn}
C {lab_pin.sym} 680 -130 0 1 {name=l42 lab=xn}
N 620 -100 680 -100 {lab=vss}
C {lab_pin.sym} 680 -100 0 1 {name=l43 lab=vss}
N 620 -70 680 -70 {lab=tail}
C {lab_pin.sym} 680 -70 0 1 {name=l44 lab=tail}
C {asap7/cap.sym} 0 250 0 0 {name=Cneutp value=0.12f}
C {lab_pin.sym} 0 220 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 0 280 0 0 {name=l46 lab=xn}
T {cross neutralisation: the x swing cancels part of the gate charge kick} 60 238 0 0 0.15 0.15 {}
C {asap7/cap.sym} 600 250 0 0 {name=Cneutn value=0.12f}
C {lab_pin.sym} 600 220 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 600 280 0 0 {name=l48 lab=xp}
T {threshold DAC: extra pull-down current from xn (sign 0) or xp (sign 1) into the tail} 1300 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 1300 -700 0 0 {name=Nref model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 -700 0 0 {name=l49 lab=vbn}
N 1320 -730 1380 -730 {lab=ref}
C {lab_pin.sym} 1380 -730 0 1 {name=l50 lab=ref}
N 1320 -700 1380 -700 {lab=vss}
C {lab_pin.sym} 1380 -700 0 1 {name=l51 lab=vss}
N 1320 -670 1380 -670 {lab=vss}
C {lab_pin.sym} 1380 -670 0 1 {name=l52 lab=vss}
T {one unit from bias: 5 uA} 1470 -712 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 -550 0 0 {name=Nrefload model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 -550 0 0 {name=l53 lab=ref}
N 1320 -580 1380 -580 {lab=ref}
C {lab_pin.sym} 1380 -580 0 1 {name=l54 lab=ref}
N 1320 -550 1380 -550 {lab=vdd}
C {lab_pin.sym} 1380 -550 0 1 {name=l55 lab=vdd}
N 1320 -520 1380 -520 {lab=vdd}
C {lab_pin.sym} 1380 -520 0 1 {name=l56 lab=vdd}
C {asap7/pfet.sym} 1300 -400 0 0 {name=Nmirror model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1280 -400 0 0 {name=l57 lab=ref}
N 1320 -430 1380 -430 {lab=mirror}
C {lab_pin.sym} 1380 -430 0 1 {name=l58 lab=mirror}
N 1320 -400 1380 -400 {lab=vdd}
C {lab_pin.sym} 1380 -400 0 1 {name=l59 lab=vdd}
N 1320 -370 1380 -370 {lab=vdd}
C {lab_pin.sym} 1380 -370 0 1 {name=l60 lab=vdd}
T {3:2, so 7.5 uA into the bank diode} 1470 -412 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1900 -700 0 0 {name=Nsteerp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 -700 0 0 {name=l61 lab=pos}
N 1920 -730 1980 -730 {lab=vbnp}
C {lab_pin.sym} 1980 -730 0 1 {name=l62 lab=vbnp}
N 1920 -700 1980 -700 {lab=vdd}
C {lab_pin.sym} 1980 -700 0 1 {name=l63 lab=vdd}
N 1920 -670 1980 -670 {lab=mirror}
C {lab_pin.sym} 1980 -670 0 1 {name=l64 lab=mirror}
T {sign 1 biases the xp bank} 2070 -712 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1900 -550 0 0 {name=Nsteern model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 -550 0 0 {name=l65 lab=dac[7]}
N 1920 -580 1980 -580 {lab=vbnn}
C {lab_pin.sym} 1980 -580 0 1 {name=l66 lab=vbnn}
N 1920 -550 1980 -550 {lab=vdd}
C {lab_pin.sym} 1980 -550 0 1 {name=l67 lab=vdd}
N 1920 -520 1980 -520 {lab=mirror}
C {lab_pin.sym} 1980 -520 0 1 {name=l68 lab=mirror}
T {sign 0 biases the xn bank} 2070 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 -400 0 0 {name=Ndiodep model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 -400 0 0 {name=l69 lab=vbnp}
N 1920 -430 1980 -430 {lab=vbnp}
C {lab_pin.sym} 1980 -430 0 1 {name=l70 lab=vbnp}
N 1920 -400 1980 -400 {lab=vss}
C {lab_pin.sym} 1980 -400 0 1 {name=l71 lab=vss}
N 1920 -370 1980 -370 {lab=vss}
C {lab_pin.sym} 1980 -370 0 1 {name=l72 lab=vss}
T {7.5 uA a unit fin with its source at vss} 2070 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 -250 0 0 {name=Ndioden model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 -250 0 0 {name=l73 lab=vbnn}
N 1920 -280 1980 -280 {lab=vbnn}
C {lab_pin.sym} 1980 -280 0 1 {name=l74 lab=vbnn}
N 1920 -250 1980 -250 {lab=vss}
C {lab_pin.sym} 1980 -250 0 1 {name=l75 lab=vss}
N 1920 -220 1980 -220 {lab=vss}
C {lab_pin.sym} 1980 -220 0 1 {name=l76 lab=vss}
C {asap7/nfet.sym} 2500 -700 0 0 {name=Nparkp model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 -700 0 0 {name=l77 lab=pos}
N 2520 -730 2580 -730 {lab=vbnp}
C {lab_pin.sym} 2580 -730 0 1 {name=l78 lab=vbnp}
N 2520 -700 2580 -700 {lab=vss}
C {lab_pin.sym} 2580 -700 0 1 {name=l79 lab=vss}
N 2520 -670 2580 -670 {lab=vss}
C {lab_pin.sym} 2580 -670 0 1 {name=l80 lab=vss}
T {turns the idle bank off} 2670 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 -550 0 0 {name=Nparkn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 -550 0 0 {name=l81 lab=dac[7]}
N 2520 -580 2580 -580 {lab=vbnn}
C {lab_pin.sym} 2580 -580 0 1 {name=l82 lab=vbnn}
N 2520 -550 2580 -550 {lab=vss}
C {lab_pin.sym} 2580 -550 0 1 {name=l83 lab=vss}
N 2520 -520 2580 -520 {lab=vss}
C {lab_pin.sym} 2580 -520 0 1 {name=l84 lab=vss}
C {asap7/cap.sym} 2500 -350 0 0 {name=Cbiasp value=200f}
C {lab_pin.sym} 2500 -380 0 0 {name=l85 lab=vbnp}
C {lab_pin.sym} 2500 -320 0 0 {name=l86 lab=vss}
T {holds the bank bias against tail and drain kicks} 2560 -362 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2500 -200 0 0 {name=Cbiasn value=200f}
C {lab_pin.sym} 2500 -230 0 0 {name=l87 lab=vbnn}
C {lab_pin.sym} 2500 -170 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 1300 -250 0 0 {name=Nsignp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 -250 0 0 {name=l89 lab=dac[7]}
N 1320 -280 1380 -280 {lab=pos}
C {lab_pin.sym} 1380 -280 0 1 {name=l90 lab=pos}
N 1320 -250 1380 -250 {lab=vdd}
C {lab_pin.sym} 1380 -250 0 1 {name=l91 lab=vdd}
N 1320 -220 1380 -220 {lab=vdd}
C {lab_pin.sym} 1380 -220 0 1 {name=l92 lab=vdd}
T {pos is high for sign 0} 1470 -262 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 -100 0 0 {name=Nsignn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 -100 0 0 {name=l93 lab=dac[7]}
N 1320 -130 1380 -130 {lab=pos}
C {lab_pin.sym} 1380 -130 0 1 {name=l94 lab=pos}
N 1320 -100 1380 -100 {lab=vss}
C {lab_pin.sym} 1380 -100 0 1 {name=l95 lab=vss}
N 1320 -70 1380 -70 {lab=vss}
C {lab_pin.sym} 1380 -70 0 1 {name=l96 lab=vss}
T {binary banks: bit i has 2^i unit fins a side with sources on the tail, both banks follow the bit} 1300 20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 150 0 0 {name=Nswitchp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 150 0 0 {name=l97 lab=dac[0]}
N 1320 120 1380 120 {lab=xp}
C {lab_pin.sym} 1380 120 0 1 {name=l98 lab=xp}
N 1320 150 1380 150 {lab=vss}
C {lab_pin.sym} 1380 150 0 1 {name=l99 lab=vss}
N 1320 180 1380 180 {lab=ap0}
C {lab_pin.sym} 1380 180 0 1 {name=l100 lab=ap0}
T {sized for the bit current} 1470 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 300 0 0 {name=Nunitp0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 300 0 0 {name=l101 lab=vbnp}
N 1320 270 1380 270 {lab=ap0}
C {lab_pin.sym} 1380 270 0 1 {name=l102 lab=ap0}
N 1320 300 1380 300 {lab=vss}
C {lab_pin.sym} 1380 300 0 1 {name=l103 lab=vss}
N 1320 330 1380 330 {lab=tail}
C {lab_pin.sym} 1380 330 0 1 {name=l104 lab=tail}
T {turns on with the tail, keeps pace with the pair} 1470 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 500 0 0 {name=Nswitchn0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 500 0 0 {name=l105 lab=dac[0]}
N 1320 470 1380 470 {lab=xn}
C {lab_pin.sym} 1380 470 0 1 {name=l106 lab=xn}
N 1320 500 1380 500 {lab=vss}
C {lab_pin.sym} 1380 500 0 1 {name=l107 lab=vss}
N 1320 530 1380 530 {lab=an0}
C {lab_pin.sym} 1380 530 0 1 {name=l108 lab=an0}
T {the idle bank is switched too: equal x loads} 1470 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 650 0 0 {name=Nunitn0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 650 0 0 {name=l109 lab=vbnn}
N 1320 620 1380 620 {lab=an0}
C {lab_pin.sym} 1380 620 0 1 {name=l110 lab=an0}
N 1320 650 1380 650 {lab=vss}
C {lab_pin.sym} 1380 650 0 1 {name=l111 lab=vss}
N 1320 680 1380 680 {lab=tail}
C {lab_pin.sym} 1380 680 0 1 {name=l112 lab=tail}
C {asap7/nfet.sym} 1300 850 0 0 {name=Nparkap0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 850 0 0 {name=l113 lab=dacb0}
N 1320 820 1380 820 {lab=ap0}
C {lab_pin.sym} 1380 820 0 1 {name=l114 lab=ap0}
N 1320 850 1380 850 {lab=vss}
C {lab_pin.sym} 1380 850 0 1 {name=l115 lab=vss}
N 1320 880 1380 880 {lab=tail}
C {lab_pin.sym} 1380 880 0 1 {name=l116 lab=tail}
T {ties an unused bit to the tail, no floating node} 1470 838 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 1000 0 0 {name=Nparkan0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 1000 0 0 {name=l117 lab=dacb0}
N 1320 970 1380 970 {lab=an0}
C {lab_pin.sym} 1380 970 0 1 {name=l118 lab=an0}
N 1320 1000 1380 1000 {lab=vss}
C {lab_pin.sym} 1380 1000 0 1 {name=l119 lab=vss}
N 1320 1030 1380 1030 {lab=tail}
C {lab_pin.sym} 1380 1030 0 1 {name=l120 lab=tail}
C {asap7/pfet.sym} 1300 1200 0 0 {name=Nbitp0 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 1200 0 0 {name=l121 lab=dac[0]}
N 1320 1170 1380 1170 {lab=dacb0}
C {lab_pin.sym} 1380 1170 0 1 {name=l122 lab=dacb0}
N 1320 1200 1380 1200 {lab=vdd}
C {lab_pin.sym} 1380 1200 0 1 {name=l123 lab=vdd}
N 1320 1230 1380 1230 {lab=vdd}
C {lab_pin.sym} 1380 1230 0 1 {name=l124 lab=vdd}
T {static code logic} 1470 1188 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 1350 0 0 {name=Nbitn0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 1350 0 0 {name=l125 lab=dac[0]}
N 1320 1320 1380 1320 {lab=dacb0}
C {lab_pin.sym} 1380 1320 0 1 {name=l126 lab=dacb0}
N 1320 1350 1380 1350 {lab=vss}
C {lab_pin.sym} 1380 1350 0 1 {name=l127 lab=vss}
N 1320 1380 1380 1380 {lab=vss}
C {lab_pin.sym} 1380 1380 0 1 {name=l128 lab=vss}
C {asap7/nfet.sym} 1900 150 0 0 {name=Nswitchp1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 150 0 0 {name=l129 lab=dac[1]}
N 1920 120 1980 120 {lab=xp}
C {lab_pin.sym} 1980 120 0 1 {name=l130 lab=xp}
N 1920 150 1980 150 {lab=vss}
C {lab_pin.sym} 1980 150 0 1 {name=l131 lab=vss}
N 1920 180 1980 180 {lab=ap1}
C {lab_pin.sym} 1980 180 0 1 {name=l132 lab=ap1}
T {bit 1} 2070 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 300 0 0 {name=Nunitp1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1880 300 0 0 {name=l133 lab=vbnp}
N 1920 270 1980 270 {lab=ap1}
C {lab_pin.sym} 1980 270 0 1 {name=l134 lab=ap1}
N 1920 300 1980 300 {lab=vss}
C {lab_pin.sym} 1980 300 0 1 {name=l135 lab=vss}
N 1920 330 1980 330 {lab=tail}
C {lab_pin.sym} 1980 330 0 1 {name=l136 lab=tail}
C {asap7/nfet.sym} 1900 500 0 0 {name=Nswitchn1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 500 0 0 {name=l137 lab=dac[1]}
N 1920 470 1980 470 {lab=xn}
C {lab_pin.sym} 1980 470 0 1 {name=l138 lab=xn}
N 1920 500 1980 500 {lab=vss}
C {lab_pin.sym} 1980 500 0 1 {name=l139 lab=vss}
N 1920 530 1980 530 {lab=an1}
C {lab_pin.sym} 1980 530 0 1 {name=l140 lab=an1}
C {asap7/nfet.sym} 1900 650 0 0 {name=Nunitn1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1880 650 0 0 {name=l141 lab=vbnn}
N 1920 620 1980 620 {lab=an1}
C {lab_pin.sym} 1980 620 0 1 {name=l142 lab=an1}
N 1920 650 1980 650 {lab=vss}
C {lab_pin.sym} 1980 650 0 1 {name=l143 lab=vss}
N 1920 680 1980 680 {lab=tail}
C {lab_pin.sym} 1980 680 0 1 {name=l144 lab=tail}
C {asap7/nfet.sym} 1900 850 0 0 {name=Nparkap1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 850 0 0 {name=l145 lab=dacb1}
N 1920 820 1980 820 {lab=ap1}
C {lab_pin.sym} 1980 820 0 1 {name=l146 lab=ap1}
N 1920 850 1980 850 {lab=vss}
C {lab_pin.sym} 1980 850 0 1 {name=l147 lab=vss}
N 1920 880 1980 880 {lab=tail}
C {lab_pin.sym} 1980 880 0 1 {name=l148 lab=tail}
C {asap7/nfet.sym} 1900 1000 0 0 {name=Nparkan1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 1000 0 0 {name=l149 lab=dacb1}
N 1920 970 1980 970 {lab=an1}
C {lab_pin.sym} 1980 970 0 1 {name=l150 lab=an1}
N 1920 1000 1980 1000 {lab=vss}
C {lab_pin.sym} 1980 1000 0 1 {name=l151 lab=vss}
N 1920 1030 1980 1030 {lab=tail}
C {lab_pin.sym} 1980 1030 0 1 {name=l152 lab=tail}
C {asap7/pfet.sym} 1900 1200 0 0 {name=Nbitp1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 1200 0 0 {name=l153 lab=dac[1]}
N 1920 1170 1980 1170 {lab=dacb1}
C {lab_pin.sym} 1980 1170 0 1 {name=l154 lab=dacb1}
N 1920 1200 1980 1200 {lab=vdd}
C {lab_pin.sym} 1980 1200 0 1 {name=l155 lab=vdd}
N 1920 1230 1980 1230 {lab=vdd}
C {lab_pin.sym} 1980 1230 0 1 {name=l156 lab=vdd}
C {asap7/nfet.sym} 1900 1350 0 0 {name=Nbitn1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 1350 0 0 {name=l157 lab=dac[1]}
N 1920 1320 1980 1320 {lab=dacb1}
C {lab_pin.sym} 1980 1320 0 1 {name=l158 lab=dacb1}
N 1920 1350 1980 1350 {lab=vss}
C {lab_pin.sym} 1980 1350 0 1 {name=l159 lab=vss}
N 1920 1380 1980 1380 {lab=vss}
C {lab_pin.sym} 1980 1380 0 1 {name=l160 lab=vss}
C {asap7/nfet.sym} 2500 150 0 0 {name=Nswitchp2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 150 0 0 {name=l161 lab=dac[2]}
N 2520 120 2580 120 {lab=xp}
C {lab_pin.sym} 2580 120 0 1 {name=l162 lab=xp}
N 2520 150 2580 150 {lab=vss}
C {lab_pin.sym} 2580 150 0 1 {name=l163 lab=vss}
N 2520 180 2580 180 {lab=ap2}
C {lab_pin.sym} 2580 180 0 1 {name=l164 lab=ap2}
T {bit 2} 2670 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 300 0 0 {name=Nunitp2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2480 300 0 0 {name=l165 lab=vbnp}
N 2520 270 2580 270 {lab=ap2}
C {lab_pin.sym} 2580 270 0 1 {name=l166 lab=ap2}
N 2520 300 2580 300 {lab=vss}
C {lab_pin.sym} 2580 300 0 1 {name=l167 lab=vss}
N 2520 330 2580 330 {lab=tail}
C {lab_pin.sym} 2580 330 0 1 {name=l168 lab=tail}
C {asap7/nfet.sym} 2500 500 0 0 {name=Nswitchn2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 500 0 0 {name=l169 lab=dac[2]}
N 2520 470 2580 470 {lab=xn}
C {lab_pin.sym} 2580 470 0 1 {name=l170 lab=xn}
N 2520 500 2580 500 {lab=vss}
C {lab_pin.sym} 2580 500 0 1 {name=l171 lab=vss}
N 2520 530 2580 530 {lab=an2}
C {lab_pin.sym} 2580 530 0 1 {name=l172 lab=an2}
C {asap7/nfet.sym} 2500 650 0 0 {name=Nunitn2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2480 650 0 0 {name=l173 lab=vbnn}
N 2520 620 2580 620 {lab=an2}
C {lab_pin.sym} 2580 620 0 1 {name=l174 lab=an2}
N 2520 650 2580 650 {lab=vss}
C {lab_pin.sym} 2580 650 0 1 {name=l175 lab=vss}
N 2520 680 2580 680 {lab=tail}
C {lab_pin.sym} 2580 680 0 1 {name=l176 lab=tail}
C {asap7/nfet.sym} 2500 850 0 0 {name=Nparkap2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 850 0 0 {name=l177 lab=dacb2}
N 2520 820 2580 820 {lab=ap2}
C {lab_pin.sym} 2580 820 0 1 {name=l178 lab=ap2}
N 2520 850 2580 850 {lab=vss}
C {lab_pin.sym} 2580 850 0 1 {name=l179 lab=vss}
N 2520 880 2580 880 {lab=tail}
C {lab_pin.sym} 2580 880 0 1 {name=l180 lab=tail}
C {asap7/nfet.sym} 2500 1000 0 0 {name=Nparkan2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 1000 0 0 {name=l181 lab=dacb2}
N 2520 970 2580 970 {lab=an2}
C {lab_pin.sym} 2580 970 0 1 {name=l182 lab=an2}
N 2520 1000 2580 1000 {lab=vss}
C {lab_pin.sym} 2580 1000 0 1 {name=l183 lab=vss}
N 2520 1030 2580 1030 {lab=tail}
C {lab_pin.sym} 2580 1030 0 1 {name=l184 lab=tail}
C {asap7/pfet.sym} 2500 1200 0 0 {name=Nbitp2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 1200 0 0 {name=l185 lab=dac[2]}
N 2520 1170 2580 1170 {lab=dacb2}
C {lab_pin.sym} 2580 1170 0 1 {name=l186 lab=dacb2}
N 2520 1200 2580 1200 {lab=vdd}
C {lab_pin.sym} 2580 1200 0 1 {name=l187 lab=vdd}
N 2520 1230 2580 1230 {lab=vdd}
C {lab_pin.sym} 2580 1230 0 1 {name=l188 lab=vdd}
C {asap7/nfet.sym} 2500 1350 0 0 {name=Nbitn2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 1350 0 0 {name=l189 lab=dac[2]}
N 2520 1320 2580 1320 {lab=dacb2}
C {lab_pin.sym} 2580 1320 0 1 {name=l190 lab=dacb2}
N 2520 1350 2580 1350 {lab=vss}
C {lab_pin.sym} 2580 1350 0 1 {name=l191 lab=vss}
N 2520 1380 2580 1380 {lab=vss}
C {lab_pin.sym} 2580 1380 0 1 {name=l192 lab=vss}
C {asap7/nfet.sym} 3100 150 0 0 {name=Nswitchp3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3080 150 0 0 {name=l193 lab=dac[3]}
N 3120 120 3180 120 {lab=xp}
C {lab_pin.sym} 3180 120 0 1 {name=l194 lab=xp}
N 3120 150 3180 150 {lab=vss}
C {lab_pin.sym} 3180 150 0 1 {name=l195 lab=vss}
N 3120 180 3180 180 {lab=ap3}
C {lab_pin.sym} 3180 180 0 1 {name=l196 lab=ap3}
T {bit 3} 3270 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 300 0 0 {name=Nunitp3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3080 300 0 0 {name=l197 lab=vbnp}
N 3120 270 3180 270 {lab=ap3}
C {lab_pin.sym} 3180 270 0 1 {name=l198 lab=ap3}
N 3120 300 3180 300 {lab=vss}
C {lab_pin.sym} 3180 300 0 1 {name=l199 lab=vss}
N 3120 330 3180 330 {lab=tail}
C {lab_pin.sym} 3180 330 0 1 {name=l200 lab=tail}
C {asap7/nfet.sym} 3100 500 0 0 {name=Nswitchn3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3080 500 0 0 {name=l201 lab=dac[3]}
N 3120 470 3180 470 {lab=xn}
C {lab_pin.sym} 3180 470 0 1 {name=l202 lab=xn}
N 3120 500 3180 500 {lab=vss}
C {lab_pin.sym} 3180 500 0 1 {name=l203 lab=vss}
N 3120 530 3180 530 {lab=an3}
C {lab_pin.sym} 3180 530 0 1 {name=l204 lab=an3}
C {asap7/nfet.sym} 3100 650 0 0 {name=Nunitn3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3080 650 0 0 {name=l205 lab=vbnn}
N 3120 620 3180 620 {lab=an3}
C {lab_pin.sym} 3180 620 0 1 {name=l206 lab=an3}
N 3120 650 3180 650 {lab=vss}
C {lab_pin.sym} 3180 650 0 1 {name=l207 lab=vss}
N 3120 680 3180 680 {lab=tail}
C {lab_pin.sym} 3180 680 0 1 {name=l208 lab=tail}
C {asap7/nfet.sym} 3100 850 0 0 {name=Nparkap3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3080 850 0 0 {name=l209 lab=dacb3}
N 3120 820 3180 820 {lab=ap3}
C {lab_pin.sym} 3180 820 0 1 {name=l210 lab=ap3}
N 3120 850 3180 850 {lab=vss}
C {lab_pin.sym} 3180 850 0 1 {name=l211 lab=vss}
N 3120 880 3180 880 {lab=tail}
C {lab_pin.sym} 3180 880 0 1 {name=l212 lab=tail}
C {asap7/nfet.sym} 3100 1000 0 0 {name=Nparkan3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3080 1000 0 0 {name=l213 lab=dacb3}
N 3120 970 3180 970 {lab=an3}
C {lab_pin.sym} 3180 970 0 1 {name=l214 lab=an3}
N 3120 1000 3180 1000 {lab=vss}
C {lab_pin.sym} 3180 1000 0 1 {name=l215 lab=vss}
N 3120 1030 3180 1030 {lab=tail}
C {lab_pin.sym} 3180 1030 0 1 {name=l216 lab=tail}
C {asap7/pfet.sym} 3100 1200 0 0 {name=Nbitp3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3080 1200 0 0 {name=l217 lab=dac[3]}
N 3120 1170 3180 1170 {lab=dacb3}
C {lab_pin.sym} 3180 1170 0 1 {name=l218 lab=dacb3}
N 3120 1200 3180 1200 {lab=vdd}
C {lab_pin.sym} 3180 1200 0 1 {name=l219 lab=vdd}
N 3120 1230 3180 1230 {lab=vdd}
C {lab_pin.sym} 3180 1230 0 1 {name=l220 lab=vdd}
C {asap7/nfet.sym} 3100 1350 0 0 {name=Nbitn3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3080 1350 0 0 {name=l221 lab=dac[3]}
N 3120 1320 3180 1320 {lab=dacb3}
C {lab_pin.sym} 3180 1320 0 1 {name=l222 lab=dacb3}
N 3120 1350 3180 1350 {lab=vss}
C {lab_pin.sym} 3180 1350 0 1 {name=l223 lab=vss}
N 3120 1380 3180 1380 {lab=vss}
C {lab_pin.sym} 3180 1380 0 1 {name=l224 lab=vss}
C {asap7/nfet.sym} 3700 150 0 0 {name=Nswitchp4 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3680 150 0 0 {name=l225 lab=dac[4]}
N 3720 120 3780 120 {lab=xp}
C {lab_pin.sym} 3780 120 0 1 {name=l226 lab=xp}
N 3720 150 3780 150 {lab=vss}
C {lab_pin.sym} 3780 150 0 1 {name=l227 lab=vss}
N 3720 180 3780 180 {lab=ap4}
C {lab_pin.sym} 3780 180 0 1 {name=l228 lab=ap4}
T {bit 4} 3870 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 300 0 0 {name=Nunitp4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 3680 300 0 0 {name=l229 lab=vbnp}
N 3720 270 3780 270 {lab=ap4}
C {lab_pin.sym} 3780 270 0 1 {name=l230 lab=ap4}
N 3720 300 3780 300 {lab=vss}
C {lab_pin.sym} 3780 300 0 1 {name=l231 lab=vss}
N 3720 330 3780 330 {lab=tail}
C {lab_pin.sym} 3780 330 0 1 {name=l232 lab=tail}
C {asap7/nfet.sym} 3700 500 0 0 {name=Nswitchn4 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3680 500 0 0 {name=l233 lab=dac[4]}
N 3720 470 3780 470 {lab=xn}
C {lab_pin.sym} 3780 470 0 1 {name=l234 lab=xn}
N 3720 500 3780 500 {lab=vss}
C {lab_pin.sym} 3780 500 0 1 {name=l235 lab=vss}
N 3720 530 3780 530 {lab=an4}
C {lab_pin.sym} 3780 530 0 1 {name=l236 lab=an4}
C {asap7/nfet.sym} 3700 650 0 0 {name=Nunitn4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 3680 650 0 0 {name=l237 lab=vbnn}
N 3720 620 3780 620 {lab=an4}
C {lab_pin.sym} 3780 620 0 1 {name=l238 lab=an4}
N 3720 650 3780 650 {lab=vss}
C {lab_pin.sym} 3780 650 0 1 {name=l239 lab=vss}
N 3720 680 3780 680 {lab=tail}
C {lab_pin.sym} 3780 680 0 1 {name=l240 lab=tail}
C {asap7/nfet.sym} 3700 850 0 0 {name=Nparkap4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3680 850 0 0 {name=l241 lab=dacb4}
N 3720 820 3780 820 {lab=ap4}
C {lab_pin.sym} 3780 820 0 1 {name=l242 lab=ap4}
N 3720 850 3780 850 {lab=vss}
C {lab_pin.sym} 3780 850 0 1 {name=l243 lab=vss}
N 3720 880 3780 880 {lab=tail}
C {lab_pin.sym} 3780 880 0 1 {name=l244 lab=tail}
C {asap7/nfet.sym} 3700 1000 0 0 {name=Nparkan4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3680 1000 0 0 {name=l245 lab=dacb4}
N 3720 970 3780 970 {lab=an4}
C {lab_pin.sym} 3780 970 0 1 {name=l246 lab=an4}
N 3720 1000 3780 1000 {lab=vss}
C {lab_pin.sym} 3780 1000 0 1 {name=l247 lab=vss}
N 3720 1030 3780 1030 {lab=tail}
C {lab_pin.sym} 3780 1030 0 1 {name=l248 lab=tail}
C {asap7/pfet.sym} 3700 1200 0 0 {name=Nbitp4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3680 1200 0 0 {name=l249 lab=dac[4]}
N 3720 1170 3780 1170 {lab=dacb4}
C {lab_pin.sym} 3780 1170 0 1 {name=l250 lab=dacb4}
N 3720 1200 3780 1200 {lab=vdd}
C {lab_pin.sym} 3780 1200 0 1 {name=l251 lab=vdd}
N 3720 1230 3780 1230 {lab=vdd}
C {lab_pin.sym} 3780 1230 0 1 {name=l252 lab=vdd}
C {asap7/nfet.sym} 3700 1350 0 0 {name=Nbitn4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3680 1350 0 0 {name=l253 lab=dac[4]}
N 3720 1320 3780 1320 {lab=dacb4}
C {lab_pin.sym} 3780 1320 0 1 {name=l254 lab=dacb4}
N 3720 1350 3780 1350 {lab=vss}
C {lab_pin.sym} 3780 1350 0 1 {name=l255 lab=vss}
N 3720 1380 3780 1380 {lab=vss}
C {lab_pin.sym} 3780 1380 0 1 {name=l256 lab=vss}
C {asap7/nfet.sym} 4300 150 0 0 {name=Nswitchp5 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 4280 150 0 0 {name=l257 lab=dac[5]}
N 4320 120 4380 120 {lab=xp}
C {lab_pin.sym} 4380 120 0 1 {name=l258 lab=xp}
N 4320 150 4380 150 {lab=vss}
C {lab_pin.sym} 4380 150 0 1 {name=l259 lab=vss}
N 4320 180 4380 180 {lab=ap5}
C {lab_pin.sym} 4380 180 0 1 {name=l260 lab=ap5}
T {bit 5} 4470 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 300 0 0 {name=Nunitp5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 4280 300 0 0 {name=l261 lab=vbnp}
N 4320 270 4380 270 {lab=ap5}
C {lab_pin.sym} 4380 270 0 1 {name=l262 lab=ap5}
N 4320 300 4380 300 {lab=vss}
C {lab_pin.sym} 4380 300 0 1 {name=l263 lab=vss}
N 4320 330 4380 330 {lab=tail}
C {lab_pin.sym} 4380 330 0 1 {name=l264 lab=tail}
C {asap7/nfet.sym} 4300 500 0 0 {name=Nswitchn5 model=nmos_slvt nfin=3 l=20n}
C {lab_pin.sym} 4280 500 0 0 {name=l265 lab=dac[5]}
N 4320 470 4380 470 {lab=xn}
C {lab_pin.sym} 4380 470 0 1 {name=l266 lab=xn}
N 4320 500 4380 500 {lab=vss}
C {lab_pin.sym} 4380 500 0 1 {name=l267 lab=vss}
N 4320 530 4380 530 {lab=an5}
C {lab_pin.sym} 4380 530 0 1 {name=l268 lab=an5}
C {asap7/nfet.sym} 4300 650 0 0 {name=Nunitn5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 4280 650 0 0 {name=l269 lab=vbnn}
N 4320 620 4380 620 {lab=an5}
C {lab_pin.sym} 4380 620 0 1 {name=l270 lab=an5}
N 4320 650 4380 650 {lab=vss}
C {lab_pin.sym} 4380 650 0 1 {name=l271 lab=vss}
N 4320 680 4380 680 {lab=tail}
C {lab_pin.sym} 4380 680 0 1 {name=l272 lab=tail}
C {asap7/nfet.sym} 4300 850 0 0 {name=Nparkap5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4280 850 0 0 {name=l273 lab=dacb5}
N 4320 820 4380 820 {lab=ap5}
C {lab_pin.sym} 4380 820 0 1 {name=l274 lab=ap5}
N 4320 850 4380 850 {lab=vss}
C {lab_pin.sym} 4380 850 0 1 {name=l275 lab=vss}
N 4320 880 4380 880 {lab=tail}
C {lab_pin.sym} 4380 880 0 1 {name=l276 lab=tail}
C {asap7/nfet.sym} 4300 1000 0 0 {name=Nparkan5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4280 1000 0 0 {name=l277 lab=dacb5}
N 4320 970 4380 970 {lab=an5}
C {lab_pin.sym} 4380 970 0 1 {name=l278 lab=an5}
N 4320 1000 4380 1000 {lab=vss}
C {lab_pin.sym} 4380 1000 0 1 {name=l279 lab=vss}
N 4320 1030 4380 1030 {lab=tail}
C {lab_pin.sym} 4380 1030 0 1 {name=l280 lab=tail}
C {asap7/pfet.sym} 4300 1200 0 0 {name=Nbitp5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4280 1200 0 0 {name=l281 lab=dac[5]}
N 4320 1170 4380 1170 {lab=dacb5}
C {lab_pin.sym} 4380 1170 0 1 {name=l282 lab=dacb5}
N 4320 1200 4380 1200 {lab=vdd}
C {lab_pin.sym} 4380 1200 0 1 {name=l283 lab=vdd}
N 4320 1230 4380 1230 {lab=vdd}
C {lab_pin.sym} 4380 1230 0 1 {name=l284 lab=vdd}
C {asap7/nfet.sym} 4300 1350 0 0 {name=Nbitn5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4280 1350 0 0 {name=l285 lab=dac[5]}
N 4320 1320 4380 1320 {lab=dacb5}
C {lab_pin.sym} 4380 1320 0 1 {name=l286 lab=dacb5}
N 4320 1350 4380 1350 {lab=vss}
C {lab_pin.sym} 4380 1350 0 1 {name=l287 lab=vss}
N 4320 1380 4380 1380 {lab=vss}
C {lab_pin.sym} 4380 1380 0 1 {name=l288 lab=vss}
C {asap7/nfet.sym} 4900 150 0 0 {name=Nswitchp6 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 4880 150 0 0 {name=l289 lab=dac[6]}
N 4920 120 4980 120 {lab=xp}
C {lab_pin.sym} 4980 120 0 1 {name=l290 lab=xp}
N 4920 150 4980 150 {lab=vss}
C {lab_pin.sym} 4980 150 0 1 {name=l291 lab=vss}
N 4920 180 4980 180 {lab=ap6}
C {lab_pin.sym} 4980 180 0 1 {name=l292 lab=ap6}
T {bit 6} 5070 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 300 0 0 {name=Nunitp6 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 4880 300 0 0 {name=l293 lab=vbnp}
N 4920 270 4980 270 {lab=ap6}
C {lab_pin.sym} 4980 270 0 1 {name=l294 lab=ap6}
N 4920 300 4980 300 {lab=vss}
C {lab_pin.sym} 4980 300 0 1 {name=l295 lab=vss}
N 4920 330 4980 330 {lab=tail}
C {lab_pin.sym} 4980 330 0 1 {name=l296 lab=tail}
C {asap7/nfet.sym} 4900 500 0 0 {name=Nswitchn6 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 4880 500 0 0 {name=l297 lab=dac[6]}
N 4920 470 4980 470 {lab=xn}
C {lab_pin.sym} 4980 470 0 1 {name=l298 lab=xn}
N 4920 500 4980 500 {lab=vss}
C {lab_pin.sym} 4980 500 0 1 {name=l299 lab=vss}
N 4920 530 4980 530 {lab=an6}
C {lab_pin.sym} 4980 530 0 1 {name=l300 lab=an6}
C {asap7/nfet.sym} 4900 650 0 0 {name=Nunitn6 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 4880 650 0 0 {name=l301 lab=vbnn}
N 4920 620 4980 620 {lab=an6}
C {lab_pin.sym} 4980 620 0 1 {name=l302 lab=an6}
N 4920 650 4980 650 {lab=vss}
C {lab_pin.sym} 4980 650 0 1 {name=l303 lab=vss}
N 4920 680 4980 680 {lab=tail}
C {lab_pin.sym} 4980 680 0 1 {name=l304 lab=tail}
C {asap7/nfet.sym} 4900 850 0 0 {name=Nparkap6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4880 850 0 0 {name=l305 lab=dacb6}
N 4920 820 4980 820 {lab=ap6}
C {lab_pin.sym} 4980 820 0 1 {name=l306 lab=ap6}
N 4920 850 4980 850 {lab=vss}
C {lab_pin.sym} 4980 850 0 1 {name=l307 lab=vss}
N 4920 880 4980 880 {lab=tail}
C {lab_pin.sym} 4980 880 0 1 {name=l308 lab=tail}
C {asap7/nfet.sym} 4900 1000 0 0 {name=Nparkan6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4880 1000 0 0 {name=l309 lab=dacb6}
N 4920 970 4980 970 {lab=an6}
C {lab_pin.sym} 4980 970 0 1 {name=l310 lab=an6}
N 4920 1000 4980 1000 {lab=vss}
C {lab_pin.sym} 4980 1000 0 1 {name=l311 lab=vss}
N 4920 1030 4980 1030 {lab=tail}
C {lab_pin.sym} 4980 1030 0 1 {name=l312 lab=tail}
C {asap7/pfet.sym} 4900 1200 0 0 {name=Nbitp6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4880 1200 0 0 {name=l313 lab=dac[6]}
N 4920 1170 4980 1170 {lab=dacb6}
C {lab_pin.sym} 4980 1170 0 1 {name=l314 lab=dacb6}
N 4920 1200 4980 1200 {lab=vdd}
C {lab_pin.sym} 4980 1200 0 1 {name=l315 lab=vdd}
N 4920 1230 4980 1230 {lab=vdd}
C {lab_pin.sym} 4980 1230 0 1 {name=l316 lab=vdd}
C {asap7/nfet.sym} 4900 1350 0 0 {name=Nbitn6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4880 1350 0 0 {name=l317 lab=dac[6]}
N 4920 1320 4980 1320 {lab=dacb6}
C {lab_pin.sym} 4980 1320 0 1 {name=l318 lab=dacb6}
N 4920 1350 4980 1350 {lab=vss}
C {lab_pin.sym} 4980 1350 0 1 {name=l319 lab=vss}
N 4920 1380 4980 1380 {lab=vss}
C {lab_pin.sym} 4980 1380 0 1 {name=l320 lab=vss}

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
T {3 fins: also recharges the DAC switch nodes} 170 -262 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Ninp model=nmos_slvt nfin=4 l=20n extra=delvtrand=dvtp}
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
C {asap7/nfet.sym} 600 -100 0 0 {name=Ninn model=nmos_slvt nfin=4 l=20n extra=delvtrand=dvtn}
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
T {threshold DAC: one shared unit bias, the sign switch of every unit joins its source to the tail} 1300 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1300 -700 0 0 {name=Nbiasp model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1280 -700 0 0 {name=l49 lab=vss}
N 1320 -730 1380 -730 {lab=vbd}
C {lab_pin.sym} 1380 -730 0 1 {name=l50 lab=vbd}
N 1320 -700 1380 -700 {lab=vdd}
C {lab_pin.sym} 1380 -700 0 1 {name=l51 lab=vdd}
N 1320 -670 1380 -670 {lab=vdd}
C {lab_pin.sym} 1380 -670 0 1 {name=l52 lab=vdd}
T {2 fins, gate at vss: its current follows the input pair gm over the corners} 1470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 -550 0 0 {name=Nbiasd model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 1280 -550 0 0 {name=l53 lab=vbd}
N 1320 -580 1380 -580 {lab=vbd}
C {lab_pin.sym} 1380 -580 0 1 {name=l54 lab=vbd}
N 1320 -550 1380 -550 {lab=vss}
C {lab_pin.sym} 1380 -550 0 1 {name=l55 lab=vss}
N 1320 -520 1380 -520 {lab=vss}
C {lab_pin.sym} 1380 -520 0 1 {name=l56 lab=vss}
T {6 fins: unit bias for about 3 mV a code at tt} 1470 -562 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1300 -400 0 0 {name=Cbias value=50f}
C {lab_pin.sym} 1300 -430 0 0 {name=l57 lab=vbd}
C {lab_pin.sym} 1300 -370 0 0 {name=l58 lab=vss}
T {50f: holds vbd against the unit source swing, settles within 1 ns} 1360 -412 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 -250 0 0 {name=Nsignp model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1280 -250 0 0 {name=l59 lab=dac[7]}
N 1320 -280 1380 -280 {lab=signb}
C {lab_pin.sym} 1380 -280 0 1 {name=l60 lab=signb}
N 1320 -250 1380 -250 {lab=vdd}
C {lab_pin.sym} 1380 -250 0 1 {name=l61 lab=vdd}
N 1320 -220 1380 -220 {lab=vdd}
C {lab_pin.sym} 1380 -220 0 1 {name=l62 lab=vdd}
T {sign inverter, 4-fin PMOS holds signb high against the select kick} 1470 -262 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 -100 0 0 {name=Nsignn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 -100 0 0 {name=l63 lab=dac[7]}
N 1320 -130 1380 -130 {lab=signb}
C {lab_pin.sym} 1380 -130 0 1 {name=l64 lab=signb}
N 1320 -100 1380 -100 {lab=vss}
C {lab_pin.sym} 1380 -100 0 1 {name=l65 lab=vss}
N 1320 -70 1380 -70 {lab=vss}
C {lab_pin.sym} 1380 -70 0 1 {name=l66 lab=vss}
T {1 fin: signb low needs no strength} 1470 -112 0 0 0.15 0.15 {}
T {binary banks: bit i has 2^i unit fins a side, both switches follow the bit so both x nodes carry the same load} 1300 20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 150 0 0 {name=Nswitchp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 150 0 0 {name=l75 lab=dac[0]}
N 1320 120 1380 120 {lab=xp}
C {lab_pin.sym} 1380 120 0 1 {name=l76 lab=xp}
N 1320 150 1380 150 {lab=vss}
C {lab_pin.sym} 1380 150 0 1 {name=l77 lab=vss}
N 1320 180 1380 180 {lab=ap0}
C {lab_pin.sym} 1380 180 0 1 {name=l78 lab=ap0}
T {switches sized for the bit current, 12 fins at bit 6} 1470 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 300 0 0 {name=Nunitp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 300 0 0 {name=l79 lab=vbd}
N 1320 270 1380 270 {lab=ap0}
C {lab_pin.sym} 1380 270 0 1 {name=l80 lab=ap0}
N 1320 300 1380 300 {lab=vss}
C {lab_pin.sym} 1380 300 0 1 {name=l81 lab=vss}
N 1320 330 1380 330 {lab=sp0}
C {lab_pin.sym} 1380 330 0 1 {name=l82 lab=sp0}
T {2^i fins, gate on the shared bias} 1470 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 500 0 0 {name=Nswitchn0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 500 0 0 {name=l83 lab=dac[0]}
N 1320 470 1380 470 {lab=xn}
C {lab_pin.sym} 1380 470 0 1 {name=l84 lab=xn}
N 1320 500 1380 500 {lab=vss}
C {lab_pin.sym} 1380 500 0 1 {name=l85 lab=vss}
N 1320 530 1380 530 {lab=an0}
C {lab_pin.sym} 1380 530 0 1 {name=l86 lab=an0}
T {xn side, same as xp} 1470 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 650 0 0 {name=Nunitn0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 650 0 0 {name=l87 lab=vbd}
N 1320 620 1380 620 {lab=an0}
C {lab_pin.sym} 1380 620 0 1 {name=l88 lab=an0}
N 1320 650 1380 650 {lab=vss}
C {lab_pin.sym} 1380 650 0 1 {name=l89 lab=vss}
N 1320 680 1380 680 {lab=sn0}
C {lab_pin.sym} 1380 680 0 1 {name=l90 lab=sn0}
T {xn side, same as xp} 1470 638 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 150 0 0 {name=Nswitchp1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 150 0 0 {name=l91 lab=dac[1]}
N 1920 120 1980 120 {lab=xp}
C {lab_pin.sym} 1980 120 0 1 {name=l92 lab=xp}
N 1920 150 1980 150 {lab=vss}
C {lab_pin.sym} 1980 150 0 1 {name=l93 lab=vss}
N 1920 180 1980 180 {lab=ap1}
C {lab_pin.sym} 1980 180 0 1 {name=l94 lab=ap1}
T {bit 1: 1 fins} 2070 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 300 0 0 {name=Nunitp1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1880 300 0 0 {name=l95 lab=vbd}
N 1920 270 1980 270 {lab=ap1}
C {lab_pin.sym} 1980 270 0 1 {name=l96 lab=ap1}
N 1920 300 1980 300 {lab=vss}
C {lab_pin.sym} 1980 300 0 1 {name=l97 lab=vss}
N 1920 330 1980 330 {lab=sp1}
C {lab_pin.sym} 1980 330 0 1 {name=l98 lab=sp1}
T {2 fins} 2070 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 500 0 0 {name=Nswitchn1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 500 0 0 {name=l99 lab=dac[1]}
N 1920 470 1980 470 {lab=xn}
C {lab_pin.sym} 1980 470 0 1 {name=l100 lab=xn}
N 1920 500 1980 500 {lab=vss}
C {lab_pin.sym} 1980 500 0 1 {name=l101 lab=vss}
N 1920 530 1980 530 {lab=an1}
C {lab_pin.sym} 1980 530 0 1 {name=l102 lab=an1}
T {xn side, same as xp} 2070 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 650 0 0 {name=Nunitn1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1880 650 0 0 {name=l103 lab=vbd}
N 1920 620 1980 620 {lab=an1}
C {lab_pin.sym} 1980 620 0 1 {name=l104 lab=an1}
N 1920 650 1980 650 {lab=vss}
C {lab_pin.sym} 1980 650 0 1 {name=l105 lab=vss}
N 1920 680 1980 680 {lab=sn1}
C {lab_pin.sym} 1980 680 0 1 {name=l106 lab=sn1}
T {xn side, same as xp} 2070 638 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 150 0 0 {name=Nswitchp2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 150 0 0 {name=l107 lab=dac[2]}
N 2520 120 2580 120 {lab=xp}
C {lab_pin.sym} 2580 120 0 1 {name=l108 lab=xp}
N 2520 150 2580 150 {lab=vss}
C {lab_pin.sym} 2580 150 0 1 {name=l109 lab=vss}
N 2520 180 2580 180 {lab=ap2}
C {lab_pin.sym} 2580 180 0 1 {name=l110 lab=ap2}
T {bit 2: 1 fins} 2670 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 300 0 0 {name=Nunitp2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2480 300 0 0 {name=l111 lab=vbd}
N 2520 270 2580 270 {lab=ap2}
C {lab_pin.sym} 2580 270 0 1 {name=l112 lab=ap2}
N 2520 300 2580 300 {lab=vss}
C {lab_pin.sym} 2580 300 0 1 {name=l113 lab=vss}
N 2520 330 2580 330 {lab=sp2}
C {lab_pin.sym} 2580 330 0 1 {name=l114 lab=sp2}
T {4 fins} 2670 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 500 0 0 {name=Nswitchn2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 500 0 0 {name=l115 lab=dac[2]}
N 2520 470 2580 470 {lab=xn}
C {lab_pin.sym} 2580 470 0 1 {name=l116 lab=xn}
N 2520 500 2580 500 {lab=vss}
C {lab_pin.sym} 2580 500 0 1 {name=l117 lab=vss}
N 2520 530 2580 530 {lab=an2}
C {lab_pin.sym} 2580 530 0 1 {name=l118 lab=an2}
T {xn side, same as xp} 2670 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 650 0 0 {name=Nunitn2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2480 650 0 0 {name=l119 lab=vbd}
N 2520 620 2580 620 {lab=an2}
C {lab_pin.sym} 2580 620 0 1 {name=l120 lab=an2}
N 2520 650 2580 650 {lab=vss}
C {lab_pin.sym} 2580 650 0 1 {name=l121 lab=vss}
N 2520 680 2580 680 {lab=sn2}
C {lab_pin.sym} 2580 680 0 1 {name=l122 lab=sn2}
T {xn side, same as xp} 2670 638 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 150 0 0 {name=Nswitchp3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3080 150 0 0 {name=l123 lab=dac[3]}
N 3120 120 3180 120 {lab=xp}
C {lab_pin.sym} 3180 120 0 1 {name=l124 lab=xp}
N 3120 150 3180 150 {lab=vss}
C {lab_pin.sym} 3180 150 0 1 {name=l125 lab=vss}
N 3120 180 3180 180 {lab=ap3}
C {lab_pin.sym} 3180 180 0 1 {name=l126 lab=ap3}
T {bit 3: 2 fins} 3270 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 300 0 0 {name=Nunitp3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3080 300 0 0 {name=l127 lab=vbd}
N 3120 270 3180 270 {lab=ap3}
C {lab_pin.sym} 3180 270 0 1 {name=l128 lab=ap3}
N 3120 300 3180 300 {lab=vss}
C {lab_pin.sym} 3180 300 0 1 {name=l129 lab=vss}
N 3120 330 3180 330 {lab=sp3}
C {lab_pin.sym} 3180 330 0 1 {name=l130 lab=sp3}
T {8 fins} 3270 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 500 0 0 {name=Nswitchn3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3080 500 0 0 {name=l131 lab=dac[3]}
N 3120 470 3180 470 {lab=xn}
C {lab_pin.sym} 3180 470 0 1 {name=l132 lab=xn}
N 3120 500 3180 500 {lab=vss}
C {lab_pin.sym} 3180 500 0 1 {name=l133 lab=vss}
N 3120 530 3180 530 {lab=an3}
C {lab_pin.sym} 3180 530 0 1 {name=l134 lab=an3}
T {xn side, same as xp} 3270 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 650 0 0 {name=Nunitn3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3080 650 0 0 {name=l135 lab=vbd}
N 3120 620 3180 620 {lab=an3}
C {lab_pin.sym} 3180 620 0 1 {name=l136 lab=an3}
N 3120 650 3180 650 {lab=vss}
C {lab_pin.sym} 3180 650 0 1 {name=l137 lab=vss}
N 3120 680 3180 680 {lab=sn3}
C {lab_pin.sym} 3180 680 0 1 {name=l138 lab=sn3}
T {xn side, same as xp} 3270 638 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 150 0 0 {name=Nswitchp4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3680 150 0 0 {name=l139 lab=dac[4]}
N 3720 120 3780 120 {lab=xp}
C {lab_pin.sym} 3780 120 0 1 {name=l140 lab=xp}
N 3720 150 3780 150 {lab=vss}
C {lab_pin.sym} 3780 150 0 1 {name=l141 lab=vss}
N 3720 180 3780 180 {lab=ap4}
C {lab_pin.sym} 3780 180 0 1 {name=l142 lab=ap4}
T {bit 4: 4 fins} 3870 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 300 0 0 {name=Nunitp4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 3680 300 0 0 {name=l143 lab=vbd}
N 3720 270 3780 270 {lab=ap4}
C {lab_pin.sym} 3780 270 0 1 {name=l144 lab=ap4}
N 3720 300 3780 300 {lab=vss}
C {lab_pin.sym} 3780 300 0 1 {name=l145 lab=vss}
N 3720 330 3780 330 {lab=sp4}
C {lab_pin.sym} 3780 330 0 1 {name=l146 lab=sp4}
T {16 fins} 3870 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 500 0 0 {name=Nswitchn4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3680 500 0 0 {name=l147 lab=dac[4]}
N 3720 470 3780 470 {lab=xn}
C {lab_pin.sym} 3780 470 0 1 {name=l148 lab=xn}
N 3720 500 3780 500 {lab=vss}
C {lab_pin.sym} 3780 500 0 1 {name=l149 lab=vss}
N 3720 530 3780 530 {lab=an4}
C {lab_pin.sym} 3780 530 0 1 {name=l150 lab=an4}
T {xn side, same as xp} 3870 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 650 0 0 {name=Nunitn4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 3680 650 0 0 {name=l151 lab=vbd}
N 3720 620 3780 620 {lab=an4}
C {lab_pin.sym} 3780 620 0 1 {name=l152 lab=an4}
N 3720 650 3780 650 {lab=vss}
C {lab_pin.sym} 3780 650 0 1 {name=l153 lab=vss}
N 3720 680 3780 680 {lab=sn4}
C {lab_pin.sym} 3780 680 0 1 {name=l154 lab=sn4}
T {xn side, same as xp} 3870 638 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 150 0 0 {name=Nswitchp5 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 4280 150 0 0 {name=l155 lab=dac[5]}
N 4320 120 4380 120 {lab=xp}
C {lab_pin.sym} 4380 120 0 1 {name=l156 lab=xp}
N 4320 150 4380 150 {lab=vss}
C {lab_pin.sym} 4380 150 0 1 {name=l157 lab=vss}
N 4320 180 4380 180 {lab=ap5}
C {lab_pin.sym} 4380 180 0 1 {name=l158 lab=ap5}
T {bit 5: 6 fins} 4470 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 300 0 0 {name=Nunitp5 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4280 300 0 0 {name=l159 lab=vbd}
N 4320 270 4380 270 {lab=ap5}
C {lab_pin.sym} 4380 270 0 1 {name=l160 lab=ap5}
N 4320 300 4380 300 {lab=vss}
C {lab_pin.sym} 4380 300 0 1 {name=l161 lab=vss}
N 4320 330 4380 330 {lab=sp5}
C {lab_pin.sym} 4380 330 0 1 {name=l162 lab=sp5}
T {32 fins} 4470 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 500 0 0 {name=Nswitchn5 model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 4280 500 0 0 {name=l163 lab=dac[5]}
N 4320 470 4380 470 {lab=xn}
C {lab_pin.sym} 4380 470 0 1 {name=l164 lab=xn}
N 4320 500 4380 500 {lab=vss}
C {lab_pin.sym} 4380 500 0 1 {name=l165 lab=vss}
N 4320 530 4380 530 {lab=an5}
C {lab_pin.sym} 4380 530 0 1 {name=l166 lab=an5}
T {xn side, same as xp} 4470 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 650 0 0 {name=Nunitn5 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4280 650 0 0 {name=l167 lab=vbd}
N 4320 620 4380 620 {lab=an5}
C {lab_pin.sym} 4380 620 0 1 {name=l168 lab=an5}
N 4320 650 4380 650 {lab=vss}
C {lab_pin.sym} 4380 650 0 1 {name=l169 lab=vss}
N 4320 680 4380 680 {lab=sn5}
C {lab_pin.sym} 4380 680 0 1 {name=l170 lab=sn5}
T {xn side, same as xp} 4470 638 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 150 0 0 {name=Nswitchp6 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 4880 150 0 0 {name=l171 lab=dac[6]}
N 4920 120 4980 120 {lab=xp}
C {lab_pin.sym} 4980 120 0 1 {name=l172 lab=xp}
N 4920 150 4980 150 {lab=vss}
C {lab_pin.sym} 4980 150 0 1 {name=l173 lab=vss}
N 4920 180 4980 180 {lab=ap6}
C {lab_pin.sym} 4980 180 0 1 {name=l174 lab=ap6}
T {bit 6: 12 fins} 5070 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 300 0 0 {name=Nunitp6 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 4880 300 0 0 {name=l175 lab=vbd}
N 4920 270 4980 270 {lab=ap6}
C {lab_pin.sym} 4980 270 0 1 {name=l176 lab=ap6}
N 4920 300 4980 300 {lab=vss}
C {lab_pin.sym} 4980 300 0 1 {name=l177 lab=vss}
N 4920 330 4980 330 {lab=sp6}
C {lab_pin.sym} 4980 330 0 1 {name=l178 lab=sp6}
T {64 fins} 5070 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 500 0 0 {name=Nswitchn6 model=nmos_slvt nfin=12 l=20n}
C {lab_pin.sym} 4880 500 0 0 {name=l179 lab=dac[6]}
N 4920 470 4980 470 {lab=xn}
C {lab_pin.sym} 4980 470 0 1 {name=l180 lab=xn}
N 4920 500 4980 500 {lab=vss}
C {lab_pin.sym} 4980 500 0 1 {name=l181 lab=vss}
N 4920 530 4980 530 {lab=an6}
C {lab_pin.sym} 4980 530 0 1 {name=l182 lab=an6}
T {xn side, same as xp} 5070 488 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 650 0 0 {name=Nunitn6 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 4880 650 0 0 {name=l183 lab=vbd}
N 4920 620 4980 620 {lab=an6}
C {lab_pin.sym} 4980 620 0 1 {name=l184 lab=an6}
N 4920 650 4980 650 {lab=vss}
C {lab_pin.sym} 4980 650 0 1 {name=l185 lab=vss}
N 4920 680 4980 680 {lab=sn6}
C {lab_pin.sym} 4980 680 0 1 {name=l186 lab=sn6}
T {xn side, same as xp} 5070 638 0 0 0.15 0.15 {}
T {sign switches: a unit's own source node, so an idle unit shares charge with no other unit} 1300 760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 830 0 0 {name=Nselp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 830 0 0 {name=l301 lab=dac[7]}
N 1320 800 1380 800 {lab=sp0}
C {lab_pin.sym} 1380 800 0 1 {name=l302 lab=sp0}
N 1320 830 1380 830 {lab=vss}
C {lab_pin.sym} 1380 830 0 1 {name=l303 lab=vss}
N 1320 860 1380 860 {lab=tail}
C {lab_pin.sym} 1380 860 0 1 {name=l304 lab=tail}
T {sign 1 joins each xp unit's source to the tail} 1470 818 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 830 0 0 {name=Nselp1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 830 0 0 {name=l305 lab=dac[7]}
N 1920 800 1980 800 {lab=sp1}
C {lab_pin.sym} 1980 800 0 1 {name=l306 lab=sp1}
N 1920 830 1980 830 {lab=vss}
C {lab_pin.sym} 1980 830 0 1 {name=l307 lab=vss}
N 1920 860 1980 860 {lab=tail}
C {lab_pin.sym} 1980 860 0 1 {name=l308 lab=tail}
C {asap7/nfet.sym} 2500 830 0 0 {name=Nselp2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 830 0 0 {name=l309 lab=dac[7]}
N 2520 800 2580 800 {lab=sp2}
C {lab_pin.sym} 2580 800 0 1 {name=l310 lab=sp2}
N 2520 830 2580 830 {lab=vss}
C {lab_pin.sym} 2580 830 0 1 {name=l311 lab=vss}
N 2520 860 2580 860 {lab=tail}
C {lab_pin.sym} 2580 860 0 1 {name=l312 lab=tail}
C {asap7/nfet.sym} 3100 830 0 0 {name=Nselp3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3080 830 0 0 {name=l313 lab=dac[7]}
N 3120 800 3180 800 {lab=sp3}
C {lab_pin.sym} 3180 800 0 1 {name=l314 lab=sp3}
N 3120 830 3180 830 {lab=vss}
C {lab_pin.sym} 3180 830 0 1 {name=l315 lab=vss}
N 3120 860 3180 860 {lab=tail}
C {lab_pin.sym} 3180 860 0 1 {name=l316 lab=tail}
T {a quarter of the unit's fins} 3270 818 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 830 0 0 {name=Nselp4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3680 830 0 0 {name=l317 lab=dac[7]}
N 3720 800 3780 800 {lab=sp4}
C {lab_pin.sym} 3780 800 0 1 {name=l318 lab=sp4}
N 3720 830 3780 830 {lab=vss}
C {lab_pin.sym} 3780 830 0 1 {name=l319 lab=vss}
N 3720 860 3780 860 {lab=tail}
C {lab_pin.sym} 3780 860 0 1 {name=l320 lab=tail}
C {asap7/nfet.sym} 4300 830 0 0 {name=Nselp5 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 4280 830 0 0 {name=l321 lab=dac[7]}
N 4320 800 4380 800 {lab=sp5}
C {lab_pin.sym} 4380 800 0 1 {name=l322 lab=sp5}
N 4320 830 4380 830 {lab=vss}
C {lab_pin.sym} 4380 830 0 1 {name=l323 lab=vss}
N 4320 860 4380 860 {lab=tail}
C {lab_pin.sym} 4380 860 0 1 {name=l324 lab=tail}
C {asap7/nfet.sym} 4900 830 0 0 {name=Nselp6 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4880 830 0 0 {name=l325 lab=dac[7]}
N 4920 800 4980 800 {lab=sp6}
C {lab_pin.sym} 4980 800 0 1 {name=l326 lab=sp6}
N 4920 830 4980 830 {lab=vss}
C {lab_pin.sym} 4980 830 0 1 {name=l327 lab=vss}
N 4920 860 4980 860 {lab=tail}
C {lab_pin.sym} 4980 860 0 1 {name=l328 lab=tail}
C {asap7/nfet.sym} 1300 980 0 0 {name=Nseln0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 980 0 0 {name=l329 lab=signb}
N 1320 950 1380 950 {lab=sn0}
C {lab_pin.sym} 1380 950 0 1 {name=l330 lab=sn0}
N 1320 980 1380 980 {lab=vss}
C {lab_pin.sym} 1380 980 0 1 {name=l331 lab=vss}
N 1320 1010 1380 1010 {lab=tail}
C {lab_pin.sym} 1380 1010 0 1 {name=l332 lab=tail}
T {sign 0 joins each xn unit's source to the tail} 1470 968 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 980 0 0 {name=Nseln1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 980 0 0 {name=l333 lab=signb}
N 1920 950 1980 950 {lab=sn1}
C {lab_pin.sym} 1980 950 0 1 {name=l334 lab=sn1}
N 1920 980 1980 980 {lab=vss}
C {lab_pin.sym} 1980 980 0 1 {name=l335 lab=vss}
N 1920 1010 1980 1010 {lab=tail}
C {lab_pin.sym} 1980 1010 0 1 {name=l336 lab=tail}
C {asap7/nfet.sym} 2500 980 0 0 {name=Nseln2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 980 0 0 {name=l337 lab=signb}
N 2520 950 2580 950 {lab=sn2}
C {lab_pin.sym} 2580 950 0 1 {name=l338 lab=sn2}
N 2520 980 2580 980 {lab=vss}
C {lab_pin.sym} 2580 980 0 1 {name=l339 lab=vss}
N 2520 1010 2580 1010 {lab=tail}
C {lab_pin.sym} 2580 1010 0 1 {name=l340 lab=tail}
C {asap7/nfet.sym} 3100 980 0 0 {name=Nseln3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 3080 980 0 0 {name=l341 lab=signb}
N 3120 950 3180 950 {lab=sn3}
C {lab_pin.sym} 3180 950 0 1 {name=l342 lab=sn3}
N 3120 980 3180 980 {lab=vss}
C {lab_pin.sym} 3180 980 0 1 {name=l343 lab=vss}
N 3120 1010 3180 1010 {lab=tail}
C {lab_pin.sym} 3180 1010 0 1 {name=l344 lab=tail}
C {asap7/nfet.sym} 3700 980 0 0 {name=Nseln4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3680 980 0 0 {name=l345 lab=signb}
N 3720 950 3780 950 {lab=sn4}
C {lab_pin.sym} 3780 950 0 1 {name=l346 lab=sn4}
N 3720 980 3780 980 {lab=vss}
C {lab_pin.sym} 3780 980 0 1 {name=l347 lab=vss}
N 3720 1010 3780 1010 {lab=tail}
C {lab_pin.sym} 3780 1010 0 1 {name=l348 lab=tail}
C {asap7/nfet.sym} 4300 980 0 0 {name=Nseln5 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 4280 980 0 0 {name=l349 lab=signb}
N 4320 950 4380 950 {lab=sn5}
C {lab_pin.sym} 4380 950 0 1 {name=l350 lab=sn5}
N 4320 980 4380 980 {lab=vss}
C {lab_pin.sym} 4380 980 0 1 {name=l351 lab=vss}
N 4320 1010 4380 1010 {lab=tail}
C {lab_pin.sym} 4380 1010 0 1 {name=l352 lab=tail}
C {asap7/nfet.sym} 4900 980 0 0 {name=Nseln6 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4880 980 0 0 {name=l353 lab=signb}
N 4920 950 4980 950 {lab=sn6}
C {lab_pin.sym} 4980 950 0 1 {name=l354 lab=sn6}
N 4920 980 4980 980 {lab=vss}
C {lab_pin.sym} 4980 980 0 1 {name=l355 lab=vss}
N 4920 1010 4980 1010 {lab=tail}
C {lab_pin.sym} 4980 1010 0 1 {name=l356 lab=tail}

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
C {asap7/pfet.sym} 0 -250 0 0 {name=Nprechp model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} -20 -250 0 0 {name=l13 lab=clk}
N 20 -280 80 -280 {lab=xp}
C {lab_pin.sym} 80 -280 0 1 {name=l14 lab=xp}
N 20 -250 80 -250 {lab=vdd}
C {lab_pin.sym} 80 -250 0 1 {name=l15 lab=vdd}
N 20 -220 80 -220 {lab=vdd}
C {lab_pin.sym} 80 -220 0 1 {name=l16 lab=vdd}
T {6 fins: restores x by the edge while the input device recharges the tail} 170 -262 0 0 0.15 0.15 {}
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
C {asap7/pfet.sym} 600 -250 0 0 {name=Nprechn model=pmos_slvt nfin=6 l=20n}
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
T {threshold DAC: bit k is 2^k copies of a unit with its own sign switch, idle sources reset while clk is low} 1300 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1300 -700 0 0 {name=Nbiasp model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1280 -700 0 0 {name=l1001 lab=vss}
N 1320 -730 1380 -730 {lab=vbd}
C {lab_pin.sym} 1380 -730 0 1 {name=l1002 lab=vbd}
N 1320 -700 1380 -700 {lab=vdd}
C {lab_pin.sym} 1380 -700 0 1 {name=l1003 lab=vdd}
N 1320 -670 1380 -670 {lab=vdd}
C {lab_pin.sym} 1380 -670 0 1 {name=l1004 lab=vdd}
T {2 fins, gate at vss: its current follows the input pair gm over the corners} 1470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 -550 0 0 {name=Nbiasd model=nmos_slvt nfin=9 l=20n}
C {lab_pin.sym} 1280 -550 0 0 {name=l1005 lab=vbd}
N 1320 -580 1380 -580 {lab=vbd}
C {lab_pin.sym} 1380 -580 0 1 {name=l1006 lab=vbd}
N 1320 -550 1380 -550 {lab=vss}
C {lab_pin.sym} 1380 -550 0 1 {name=l1007 lab=vss}
N 1320 -520 1380 -520 {lab=vss}
C {lab_pin.sym} 1380 -520 0 1 {name=l1008 lab=vss}
T {9 fins: unit bias for about 3 mV a code at tt} 1470 -562 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1300 -400 0 0 {name=Cbias value=50f}
C {lab_pin.sym} 1300 -430 0 0 {name=l1009 lab=vbd}
C {lab_pin.sym} 1300 -370 0 0 {name=l1010 lab=vss}
T {50f: holds vbd against the unit source swing, settles within 1 ns} 1360 -412 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 -250 0 0 {name=Nsignp model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1280 -250 0 0 {name=l1011 lab=dac[7]}
N 1320 -280 1380 -280 {lab=signb}
C {lab_pin.sym} 1380 -280 0 1 {name=l1012 lab=signb}
N 1320 -250 1380 -250 {lab=vdd}
C {lab_pin.sym} 1380 -250 0 1 {name=l1013 lab=vdd}
N 1320 -220 1380 -220 {lab=vdd}
C {lab_pin.sym} 1380 -220 0 1 {name=l1014 lab=vdd}
T {sign inverter, 4-fin PMOS holds signb high against the select kick} 1470 -262 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 -100 0 0 {name=Nsignn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 -100 0 0 {name=l1015 lab=dac[7]}
N 1320 -130 1380 -130 {lab=signb}
C {lab_pin.sym} 1380 -130 0 1 {name=l1016 lab=signb}
N 1320 -100 1380 -100 {lab=vss}
C {lab_pin.sym} 1380 -100 0 1 {name=l1017 lab=vss}
N 1320 -70 1380 -70 {lab=vss}
C {lab_pin.sym} 1380 -70 0 1 {name=l1018 lab=vss}
T {1 fin: signb low needs no strength} 1470 -112 0 0 0.15 0.15 {}
T {binary banks: unit and sign switch have 2^k fins, the code switches follow the bit on both x nodes} 1300 20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 150 0 0 {name=Nswitchp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 150 0 0 {name=l1019 lab=dac[0]}
N 1320 120 1380 120 {lab=xp}
C {lab_pin.sym} 1380 120 0 1 {name=l1020 lab=xp}
N 1320 150 1380 150 {lab=vss}
C {lab_pin.sym} 1380 150 0 1 {name=l1021 lab=vss}
N 1320 180 1380 180 {lab=ap0}
C {lab_pin.sym} 1380 180 0 1 {name=l1022 lab=ap0}
T {1 fin: the smallest switch} 1470 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 300 0 0 {name=Nunitp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 300 0 0 {name=l1023 lab=vbd}
N 1320 270 1380 270 {lab=ap0}
C {lab_pin.sym} 1380 270 0 1 {name=l1024 lab=ap0}
N 1320 300 1380 300 {lab=vss}
C {lab_pin.sym} 1380 300 0 1 {name=l1025 lab=vss}
N 1320 330 1380 330 {lab=sp0}
C {lab_pin.sym} 1380 330 0 1 {name=l1026 lab=sp0}
T {1 fin: the unit, gate on the shared bias} 1470 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 450 0 0 {name=Nselp0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 450 0 0 {name=l1027 lab=dac[7]}
N 1320 420 1380 420 {lab=sp0}
C {lab_pin.sym} 1380 420 0 1 {name=l1028 lab=sp0}
N 1320 450 1380 450 {lab=vss}
C {lab_pin.sym} 1380 450 0 1 {name=l1029 lab=vss}
N 1320 480 1380 480 {lab=tail}
C {lab_pin.sym} 1380 480 0 1 {name=l1030 lab=tail}
T {1 fin: one per unit fin, sign 1 joins the xp units to the tail} 1470 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 150 0 0 {name=Nswitchp1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 150 0 0 {name=l1031 lab=dac[1]}
N 1920 120 1980 120 {lab=xp}
C {lab_pin.sym} 1980 120 0 1 {name=l1032 lab=xp}
N 1920 150 1980 150 {lab=vss}
C {lab_pin.sym} 1980 150 0 1 {name=l1033 lab=vss}
N 1920 180 1980 180 {lab=ap1}
C {lab_pin.sym} 1980 180 0 1 {name=l1034 lab=ap1}
T {1 fin: one per two unit fins, the same drop at every bit} 2070 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 300 0 0 {name=Nunitp1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1880 300 0 0 {name=l1035 lab=vbd}
N 1920 270 1980 270 {lab=ap1}
C {lab_pin.sym} 1980 270 0 1 {name=l1036 lab=ap1}
N 1920 300 1980 300 {lab=vss}
C {lab_pin.sym} 1980 300 0 1 {name=l1037 lab=vss}
N 1920 330 1980 330 {lab=sp1}
C {lab_pin.sym} 1980 330 0 1 {name=l1038 lab=sp1}
T {2 fins: 2 units for bit 1} 2070 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 450 0 0 {name=Nselp1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1880 450 0 0 {name=l1039 lab=dac[7]}
N 1920 420 1980 420 {lab=sp1}
C {lab_pin.sym} 1980 420 0 1 {name=l1040 lab=sp1}
N 1920 450 1980 450 {lab=vss}
C {lab_pin.sym} 1980 450 0 1 {name=l1041 lab=vss}
N 1920 480 1980 480 {lab=tail}
C {lab_pin.sym} 1980 480 0 1 {name=l1042 lab=tail}
T {2 fins: one per unit fin, so the bit keeps its share} 2070 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 150 0 0 {name=Nswitchp2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2480 150 0 0 {name=l1043 lab=dac[2]}
N 2520 120 2580 120 {lab=xp}
C {lab_pin.sym} 2580 120 0 1 {name=l1044 lab=xp}
N 2520 150 2580 150 {lab=vss}
C {lab_pin.sym} 2580 150 0 1 {name=l1045 lab=vss}
N 2520 180 2580 180 {lab=ap2}
C {lab_pin.sym} 2580 180 0 1 {name=l1046 lab=ap2}
T {2 fins: one per two unit fins, the same drop at every bit} 2670 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 300 0 0 {name=Nunitp2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2480 300 0 0 {name=l1047 lab=vbd}
N 2520 270 2580 270 {lab=ap2}
C {lab_pin.sym} 2580 270 0 1 {name=l1048 lab=ap2}
N 2520 300 2580 300 {lab=vss}
C {lab_pin.sym} 2580 300 0 1 {name=l1049 lab=vss}
N 2520 330 2580 330 {lab=sp2}
C {lab_pin.sym} 2580 330 0 1 {name=l1050 lab=sp2}
T {4 fins: 4 units for bit 2} 2670 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 450 0 0 {name=Nselp2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2480 450 0 0 {name=l1051 lab=dac[7]}
N 2520 420 2580 420 {lab=sp2}
C {lab_pin.sym} 2580 420 0 1 {name=l1052 lab=sp2}
N 2520 450 2580 450 {lab=vss}
C {lab_pin.sym} 2580 450 0 1 {name=l1053 lab=vss}
N 2520 480 2580 480 {lab=tail}
C {lab_pin.sym} 2580 480 0 1 {name=l1054 lab=tail}
T {4 fins: one per unit fin, so the bit keeps its share} 2670 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 150 0 0 {name=Nswitchp3 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3080 150 0 0 {name=l1055 lab=dac[3]}
N 3120 120 3180 120 {lab=xp}
C {lab_pin.sym} 3180 120 0 1 {name=l1056 lab=xp}
N 3120 150 3180 150 {lab=vss}
C {lab_pin.sym} 3180 150 0 1 {name=l1057 lab=vss}
N 3120 180 3180 180 {lab=ap3}
C {lab_pin.sym} 3180 180 0 1 {name=l1058 lab=ap3}
T {4 fins: one per two unit fins, the same drop at every bit} 3270 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 300 0 0 {name=Nunitp3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3080 300 0 0 {name=l1059 lab=vbd}
N 3120 270 3180 270 {lab=ap3}
C {lab_pin.sym} 3180 270 0 1 {name=l1060 lab=ap3}
N 3120 300 3180 300 {lab=vss}
C {lab_pin.sym} 3180 300 0 1 {name=l1061 lab=vss}
N 3120 330 3180 330 {lab=sp3}
C {lab_pin.sym} 3180 330 0 1 {name=l1062 lab=sp3}
T {8 fins: 8 units for bit 3} 3270 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 450 0 0 {name=Nselp3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3080 450 0 0 {name=l1063 lab=dac[7]}
N 3120 420 3180 420 {lab=sp3}
C {lab_pin.sym} 3180 420 0 1 {name=l1064 lab=sp3}
N 3120 450 3180 450 {lab=vss}
C {lab_pin.sym} 3180 450 0 1 {name=l1065 lab=vss}
N 3120 480 3180 480 {lab=tail}
C {lab_pin.sym} 3180 480 0 1 {name=l1066 lab=tail}
T {8 fins: one per unit fin, so the bit keeps its share} 3270 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 150 0 0 {name=Nswitchp4 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3680 150 0 0 {name=l1067 lab=dac[4]}
N 3720 120 3780 120 {lab=xp}
C {lab_pin.sym} 3780 120 0 1 {name=l1068 lab=xp}
N 3720 150 3780 150 {lab=vss}
C {lab_pin.sym} 3780 150 0 1 {name=l1069 lab=vss}
N 3720 180 3780 180 {lab=ap4}
C {lab_pin.sym} 3780 180 0 1 {name=l1070 lab=ap4}
T {8 fins: one per two unit fins, the same drop at every bit} 3870 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 300 0 0 {name=Nunitp4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 3680 300 0 0 {name=l1071 lab=vbd}
N 3720 270 3780 270 {lab=ap4}
C {lab_pin.sym} 3780 270 0 1 {name=l1072 lab=ap4}
N 3720 300 3780 300 {lab=vss}
C {lab_pin.sym} 3780 300 0 1 {name=l1073 lab=vss}
N 3720 330 3780 330 {lab=sp4}
C {lab_pin.sym} 3780 330 0 1 {name=l1074 lab=sp4}
T {16 fins: 16 units for bit 4} 3870 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 450 0 0 {name=Nselp4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 3680 450 0 0 {name=l1075 lab=dac[7]}
N 3720 420 3780 420 {lab=sp4}
C {lab_pin.sym} 3780 420 0 1 {name=l1076 lab=sp4}
N 3720 450 3780 450 {lab=vss}
C {lab_pin.sym} 3780 450 0 1 {name=l1077 lab=vss}
N 3720 480 3780 480 {lab=tail}
C {lab_pin.sym} 3780 480 0 1 {name=l1078 lab=tail}
T {16 fins: one per unit fin, so the bit keeps its share} 3870 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 150 0 0 {name=Nswitchp5 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4280 150 0 0 {name=l1079 lab=dac[5]}
N 4320 120 4380 120 {lab=xp}
C {lab_pin.sym} 4380 120 0 1 {name=l1080 lab=xp}
N 4320 150 4380 150 {lab=vss}
C {lab_pin.sym} 4380 150 0 1 {name=l1081 lab=vss}
N 4320 180 4380 180 {lab=ap5}
C {lab_pin.sym} 4380 180 0 1 {name=l1082 lab=ap5}
T {16 fins: one per two unit fins, the same drop at every bit} 4470 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 300 0 0 {name=Nunitp5 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4280 300 0 0 {name=l1083 lab=vbd}
N 4320 270 4380 270 {lab=ap5}
C {lab_pin.sym} 4380 270 0 1 {name=l1084 lab=ap5}
N 4320 300 4380 300 {lab=vss}
C {lab_pin.sym} 4380 300 0 1 {name=l1085 lab=vss}
N 4320 330 4380 330 {lab=sp5}
C {lab_pin.sym} 4380 330 0 1 {name=l1086 lab=sp5}
T {32 fins: 32 units for bit 5} 4470 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 450 0 0 {name=Nselp5 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4280 450 0 0 {name=l1087 lab=dac[7]}
N 4320 420 4380 420 {lab=sp5}
C {lab_pin.sym} 4380 420 0 1 {name=l1088 lab=sp5}
N 4320 450 4380 450 {lab=vss}
C {lab_pin.sym} 4380 450 0 1 {name=l1089 lab=vss}
N 4320 480 4380 480 {lab=tail}
C {lab_pin.sym} 4380 480 0 1 {name=l1090 lab=tail}
T {32 fins: one per unit fin, so the bit keeps its share} 4470 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 150 0 0 {name=Nswitchp6 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4880 150 0 0 {name=l1091 lab=dac[6]}
N 4920 120 4980 120 {lab=xp}
C {lab_pin.sym} 4980 120 0 1 {name=l1092 lab=xp}
N 4920 150 4980 150 {lab=vss}
C {lab_pin.sym} 4980 150 0 1 {name=l1093 lab=vss}
N 4920 180 4980 180 {lab=ap6}
C {lab_pin.sym} 4980 180 0 1 {name=l1094 lab=ap6}
T {32 fins: 64 on xp in all, one per unit fin slowed the ss_hot decision} 5070 138 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 300 0 0 {name=Nunitp6 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 4880 300 0 0 {name=l1095 lab=vbd}
N 4920 270 4980 270 {lab=ap6}
C {lab_pin.sym} 4980 270 0 1 {name=l1096 lab=ap6}
N 4920 300 4980 300 {lab=vss}
C {lab_pin.sym} 4980 300 0 1 {name=l1097 lab=vss}
N 4920 330 4980 330 {lab=sp6}
C {lab_pin.sym} 4980 330 0 1 {name=l1098 lab=sp6}
T {64 fins: 64 units for bit 6} 5070 288 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 450 0 0 {name=Nselp6 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 4880 450 0 0 {name=l1099 lab=dac[7]}
N 4920 420 4980 420 {lab=sp6}
C {lab_pin.sym} 4980 420 0 1 {name=l1100 lab=sp6}
N 4920 450 4980 450 {lab=vss}
C {lab_pin.sym} 4980 450 0 1 {name=l1101 lab=vss}
N 4920 480 4980 480 {lab=tail}
C {lab_pin.sym} 4980 480 0 1 {name=l1102 lab=tail}
T {64 fins: one per unit fin, so the bit keeps its share} 5070 438 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 750 0 0 {name=Nswitchn0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 750 0 0 {name=l1103 lab=dac[0]}
N 1320 720 1380 720 {lab=xn}
C {lab_pin.sym} 1380 720 0 1 {name=l1104 lab=xn}
N 1320 750 1380 750 {lab=vss}
C {lab_pin.sym} 1380 750 0 1 {name=l1105 lab=vss}
N 1320 780 1380 780 {lab=an0}
C {lab_pin.sym} 1380 780 0 1 {name=l1106 lab=an0}
T {xn side, same as xp} 1470 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 900 0 0 {name=Nunitn0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 900 0 0 {name=l1107 lab=vbd}
N 1320 870 1380 870 {lab=an0}
C {lab_pin.sym} 1380 870 0 1 {name=l1108 lab=an0}
N 1320 900 1380 900 {lab=vss}
C {lab_pin.sym} 1380 900 0 1 {name=l1109 lab=vss}
N 1320 930 1380 930 {lab=sn0}
C {lab_pin.sym} 1380 930 0 1 {name=l1110 lab=sn0}
T {xn side, same as xp} 1470 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 1050 0 0 {name=Nseln0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1280 1050 0 0 {name=l1111 lab=signb}
N 1320 1020 1380 1020 {lab=sn0}
C {lab_pin.sym} 1380 1020 0 1 {name=l1112 lab=sn0}
N 1320 1050 1380 1050 {lab=vss}
C {lab_pin.sym} 1380 1050 0 1 {name=l1113 lab=vss}
N 1320 1080 1380 1080 {lab=tail}
C {lab_pin.sym} 1380 1080 0 1 {name=l1114 lab=tail}
T {xn side, same as xp} 1470 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 750 0 0 {name=Nswitchn1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 750 0 0 {name=l1115 lab=dac[1]}
N 1920 720 1980 720 {lab=xn}
C {lab_pin.sym} 1980 720 0 1 {name=l1116 lab=xn}
N 1920 750 1980 750 {lab=vss}
C {lab_pin.sym} 1980 750 0 1 {name=l1117 lab=vss}
N 1920 780 1980 780 {lab=an1}
C {lab_pin.sym} 1980 780 0 1 {name=l1118 lab=an1}
T {xn side, same as xp} 2070 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 900 0 0 {name=Nunitn1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1880 900 0 0 {name=l1119 lab=vbd}
N 1920 870 1980 870 {lab=an1}
C {lab_pin.sym} 1980 870 0 1 {name=l1120 lab=an1}
N 1920 900 1980 900 {lab=vss}
C {lab_pin.sym} 1980 900 0 1 {name=l1121 lab=vss}
N 1920 930 1980 930 {lab=sn1}
C {lab_pin.sym} 1980 930 0 1 {name=l1122 lab=sn1}
T {xn side, same as xp} 2070 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1900 1050 0 0 {name=Nseln1 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1880 1050 0 0 {name=l1123 lab=signb}
N 1920 1020 1980 1020 {lab=sn1}
C {lab_pin.sym} 1980 1020 0 1 {name=l1124 lab=sn1}
N 1920 1050 1980 1050 {lab=vss}
C {lab_pin.sym} 1980 1050 0 1 {name=l1125 lab=vss}
N 1920 1080 1980 1080 {lab=tail}
C {lab_pin.sym} 1980 1080 0 1 {name=l1126 lab=tail}
T {xn side, same as xp} 2070 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 750 0 0 {name=Nswitchn2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2480 750 0 0 {name=l1127 lab=dac[2]}
N 2520 720 2580 720 {lab=xn}
C {lab_pin.sym} 2580 720 0 1 {name=l1128 lab=xn}
N 2520 750 2580 750 {lab=vss}
C {lab_pin.sym} 2580 750 0 1 {name=l1129 lab=vss}
N 2520 780 2580 780 {lab=an2}
C {lab_pin.sym} 2580 780 0 1 {name=l1130 lab=an2}
T {xn side, same as xp} 2670 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 900 0 0 {name=Nunitn2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2480 900 0 0 {name=l1131 lab=vbd}
N 2520 870 2580 870 {lab=an2}
C {lab_pin.sym} 2580 870 0 1 {name=l1132 lab=an2}
N 2520 900 2580 900 {lab=vss}
C {lab_pin.sym} 2580 900 0 1 {name=l1133 lab=vss}
N 2520 930 2580 930 {lab=sn2}
C {lab_pin.sym} 2580 930 0 1 {name=l1134 lab=sn2}
T {xn side, same as xp} 2670 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2500 1050 0 0 {name=Nseln2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2480 1050 0 0 {name=l1135 lab=signb}
N 2520 1020 2580 1020 {lab=sn2}
C {lab_pin.sym} 2580 1020 0 1 {name=l1136 lab=sn2}
N 2520 1050 2580 1050 {lab=vss}
C {lab_pin.sym} 2580 1050 0 1 {name=l1137 lab=vss}
N 2520 1080 2580 1080 {lab=tail}
C {lab_pin.sym} 2580 1080 0 1 {name=l1138 lab=tail}
T {xn side, same as xp} 2670 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 750 0 0 {name=Nswitchn3 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 3080 750 0 0 {name=l1139 lab=dac[3]}
N 3120 720 3180 720 {lab=xn}
C {lab_pin.sym} 3180 720 0 1 {name=l1140 lab=xn}
N 3120 750 3180 750 {lab=vss}
C {lab_pin.sym} 3180 750 0 1 {name=l1141 lab=vss}
N 3120 780 3180 780 {lab=an3}
C {lab_pin.sym} 3180 780 0 1 {name=l1142 lab=an3}
T {xn side, same as xp} 3270 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 900 0 0 {name=Nunitn3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3080 900 0 0 {name=l1143 lab=vbd}
N 3120 870 3180 870 {lab=an3}
C {lab_pin.sym} 3180 870 0 1 {name=l1144 lab=an3}
N 3120 900 3180 900 {lab=vss}
C {lab_pin.sym} 3180 900 0 1 {name=l1145 lab=vss}
N 3120 930 3180 930 {lab=sn3}
C {lab_pin.sym} 3180 930 0 1 {name=l1146 lab=sn3}
T {xn side, same as xp} 3270 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3100 1050 0 0 {name=Nseln3 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3080 1050 0 0 {name=l1147 lab=signb}
N 3120 1020 3180 1020 {lab=sn3}
C {lab_pin.sym} 3180 1020 0 1 {name=l1148 lab=sn3}
N 3120 1050 3180 1050 {lab=vss}
C {lab_pin.sym} 3180 1050 0 1 {name=l1149 lab=vss}
N 3120 1080 3180 1080 {lab=tail}
C {lab_pin.sym} 3180 1080 0 1 {name=l1150 lab=tail}
T {xn side, same as xp} 3270 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 750 0 0 {name=Nswitchn4 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 3680 750 0 0 {name=l1151 lab=dac[4]}
N 3720 720 3780 720 {lab=xn}
C {lab_pin.sym} 3780 720 0 1 {name=l1152 lab=xn}
N 3720 750 3780 750 {lab=vss}
C {lab_pin.sym} 3780 750 0 1 {name=l1153 lab=vss}
N 3720 780 3780 780 {lab=an4}
C {lab_pin.sym} 3780 780 0 1 {name=l1154 lab=an4}
T {xn side, same as xp} 3870 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 900 0 0 {name=Nunitn4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 3680 900 0 0 {name=l1155 lab=vbd}
N 3720 870 3780 870 {lab=an4}
C {lab_pin.sym} 3780 870 0 1 {name=l1156 lab=an4}
N 3720 900 3780 900 {lab=vss}
C {lab_pin.sym} 3780 900 0 1 {name=l1157 lab=vss}
N 3720 930 3780 930 {lab=sn4}
C {lab_pin.sym} 3780 930 0 1 {name=l1158 lab=sn4}
T {xn side, same as xp} 3870 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3700 1050 0 0 {name=Nseln4 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 3680 1050 0 0 {name=l1159 lab=signb}
N 3720 1020 3780 1020 {lab=sn4}
C {lab_pin.sym} 3780 1020 0 1 {name=l1160 lab=sn4}
N 3720 1050 3780 1050 {lab=vss}
C {lab_pin.sym} 3780 1050 0 1 {name=l1161 lab=vss}
N 3720 1080 3780 1080 {lab=tail}
C {lab_pin.sym} 3780 1080 0 1 {name=l1162 lab=tail}
T {xn side, same as xp} 3870 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 750 0 0 {name=Nswitchn5 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4280 750 0 0 {name=l1163 lab=dac[5]}
N 4320 720 4380 720 {lab=xn}
C {lab_pin.sym} 4380 720 0 1 {name=l1164 lab=xn}
N 4320 750 4380 750 {lab=vss}
C {lab_pin.sym} 4380 750 0 1 {name=l1165 lab=vss}
N 4320 780 4380 780 {lab=an5}
C {lab_pin.sym} 4380 780 0 1 {name=l1166 lab=an5}
T {xn side, same as xp} 4470 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 900 0 0 {name=Nunitn5 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4280 900 0 0 {name=l1167 lab=vbd}
N 4320 870 4380 870 {lab=an5}
C {lab_pin.sym} 4380 870 0 1 {name=l1168 lab=an5}
N 4320 900 4380 900 {lab=vss}
C {lab_pin.sym} 4380 900 0 1 {name=l1169 lab=vss}
N 4320 930 4380 930 {lab=sn5}
C {lab_pin.sym} 4380 930 0 1 {name=l1170 lab=sn5}
T {xn side, same as xp} 4470 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 1050 0 0 {name=Nseln5 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4280 1050 0 0 {name=l1171 lab=signb}
N 4320 1020 4380 1020 {lab=sn5}
C {lab_pin.sym} 4380 1020 0 1 {name=l1172 lab=sn5}
N 4320 1050 4380 1050 {lab=vss}
C {lab_pin.sym} 4380 1050 0 1 {name=l1173 lab=vss}
N 4320 1080 4380 1080 {lab=tail}
C {lab_pin.sym} 4380 1080 0 1 {name=l1174 lab=tail}
T {xn side, same as xp} 4470 1038 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 750 0 0 {name=Nswitchn6 model=nmos_slvt nfin=32 l=20n}
C {lab_pin.sym} 4880 750 0 0 {name=l1175 lab=dac[6]}
N 4920 720 4980 720 {lab=xn}
C {lab_pin.sym} 4980 720 0 1 {name=l1176 lab=xn}
N 4920 750 4980 750 {lab=vss}
C {lab_pin.sym} 4980 750 0 1 {name=l1177 lab=vss}
N 4920 780 4980 780 {lab=an6}
C {lab_pin.sym} 4980 780 0 1 {name=l1178 lab=an6}
T {xn side, same as xp} 5070 738 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 900 0 0 {name=Nunitn6 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 4880 900 0 0 {name=l1179 lab=vbd}
N 4920 870 4980 870 {lab=an6}
C {lab_pin.sym} 4980 870 0 1 {name=l1180 lab=an6}
N 4920 900 4980 900 {lab=vss}
C {lab_pin.sym} 4980 900 0 1 {name=l1181 lab=vss}
N 4920 930 4980 930 {lab=sn6}
C {lab_pin.sym} 4980 930 0 1 {name=l1182 lab=sn6}
T {xn side, same as xp} 5070 888 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4900 1050 0 0 {name=Nseln6 model=nmos_slvt nfin=64 l=20n}
C {lab_pin.sym} 4880 1050 0 0 {name=l1183 lab=signb}
N 4920 1020 4980 1020 {lab=sn6}
C {lab_pin.sym} 4980 1020 0 1 {name=l1184 lab=sn6}
N 4920 1050 4980 1050 {lab=vss}
C {lab_pin.sym} 4980 1050 0 1 {name=l1185 lab=vss}
N 4920 1080 4980 1080 {lab=tail}
C {lab_pin.sym} 4980 1080 0 1 {name=l1186 lab=tail}
T {xn side, same as xp} 5070 1038 0 0 0.15 0.15 {}
T {idle bank: every unit source is pulled to vdd while clk is low, so no DAC node floats} 1300 1340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 1400 0 0 {name=Nrstsp model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1400 0 0 {name=l1187 lab=dac[7]}
N 1320 1370 1380 1370 {lab=rsp}
C {lab_pin.sym} 1380 1370 0 1 {name=l1188 lab=rsp}
N 1320 1400 1380 1400 {lab=vdd}
C {lab_pin.sym} 1380 1400 0 1 {name=l1189 lab=vdd}
N 1320 1430 1380 1430 {lab=vdd}
C {lab_pin.sym} 1380 1430 0 1 {name=l1190 lab=vdd}
T {2 fins: feeds the seven resets, on only while the xp bank is idle} 1470 1388 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1900 1550 0 0 {name=Nrstp0 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 1550 0 0 {name=l1191 lab=clk}
N 1920 1520 1980 1520 {lab=sp0}
C {lab_pin.sym} 1980 1520 0 1 {name=l1192 lab=sp0}
N 1920 1550 1980 1550 {lab=vdd}
C {lab_pin.sym} 1980 1550 0 1 {name=l1193 lab=vdd}
N 1920 1580 1980 1580 {lab=rsp}
C {lab_pin.sym} 1980 1580 0 1 {name=l1194 lab=rsp}
T {1 fin: restores the source within the low phase, least clock load} 2070 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2500 1550 0 0 {name=Nrstp1 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 1550 0 0 {name=l1195 lab=clk}
N 2520 1520 2580 1520 {lab=sp1}
C {lab_pin.sym} 2580 1520 0 1 {name=l1196 lab=sp1}
N 2520 1550 2580 1550 {lab=vdd}
C {lab_pin.sym} 2580 1550 0 1 {name=l1197 lab=vdd}
N 2520 1580 2580 1580 {lab=rsp}
C {lab_pin.sym} 2580 1580 0 1 {name=l1198 lab=rsp}
T {1 fin, as bit 0} 2670 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3100 1550 0 0 {name=Nrstp2 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3080 1550 0 0 {name=l1199 lab=clk}
N 3120 1520 3180 1520 {lab=sp2}
C {lab_pin.sym} 3180 1520 0 1 {name=l1200 lab=sp2}
N 3120 1550 3180 1550 {lab=vdd}
C {lab_pin.sym} 3180 1550 0 1 {name=l1201 lab=vdd}
N 3120 1580 3180 1580 {lab=rsp}
C {lab_pin.sym} 3180 1580 0 1 {name=l1202 lab=rsp}
T {1 fin, as bit 0} 3270 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3700 1550 0 0 {name=Nrstp3 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3680 1550 0 0 {name=l1203 lab=clk}
N 3720 1520 3780 1520 {lab=sp3}
C {lab_pin.sym} 3780 1520 0 1 {name=l1204 lab=sp3}
N 3720 1550 3780 1550 {lab=vdd}
C {lab_pin.sym} 3780 1550 0 1 {name=l1205 lab=vdd}
N 3720 1580 3780 1580 {lab=rsp}
C {lab_pin.sym} 3780 1580 0 1 {name=l1206 lab=rsp}
T {1 fin, as bit 0} 3870 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4300 1550 0 0 {name=Nrstp4 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 4280 1550 0 0 {name=l1207 lab=clk}
N 4320 1520 4380 1520 {lab=sp4}
C {lab_pin.sym} 4380 1520 0 1 {name=l1208 lab=sp4}
N 4320 1550 4380 1550 {lab=vdd}
C {lab_pin.sym} 4380 1550 0 1 {name=l1209 lab=vdd}
N 4320 1580 4380 1580 {lab=rsp}
C {lab_pin.sym} 4380 1580 0 1 {name=l1210 lab=rsp}
T {1 fin, as bit 0} 4470 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4900 1550 0 0 {name=Nrstp5 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 4880 1550 0 0 {name=l1211 lab=clk}
N 4920 1520 4980 1520 {lab=sp5}
C {lab_pin.sym} 4980 1520 0 1 {name=l1212 lab=sp5}
N 4920 1550 4980 1550 {lab=vdd}
C {lab_pin.sym} 4980 1550 0 1 {name=l1213 lab=vdd}
N 4920 1580 4980 1580 {lab=rsp}
C {lab_pin.sym} 4980 1580 0 1 {name=l1214 lab=rsp}
T {1 fin, as bit 0} 5070 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5500 1550 0 0 {name=Nrstp6 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 5480 1550 0 0 {name=l1215 lab=clk}
N 5520 1520 5580 1520 {lab=sp6}
C {lab_pin.sym} 5580 1520 0 1 {name=l1216 lab=sp6}
N 5520 1550 5580 1550 {lab=vdd}
C {lab_pin.sym} 5580 1550 0 1 {name=l1217 lab=vdd}
N 5520 1580 5580 1580 {lab=rsp}
C {lab_pin.sym} 5580 1580 0 1 {name=l1218 lab=rsp}
T {1 fin, as bit 0} 5670 1538 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 1700 0 0 {name=Nrstsn model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1700 0 0 {name=l1219 lab=signb}
N 1320 1670 1380 1670 {lab=rsn}
C {lab_pin.sym} 1380 1670 0 1 {name=l1220 lab=rsn}
N 1320 1700 1380 1700 {lab=vdd}
C {lab_pin.sym} 1380 1700 0 1 {name=l1221 lab=vdd}
N 1320 1730 1380 1730 {lab=vdd}
C {lab_pin.sym} 1380 1730 0 1 {name=l1222 lab=vdd}
T {2 fins: the same for the xn bank} 1470 1688 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1900 1850 0 0 {name=Nrstn0 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1880 1850 0 0 {name=l1223 lab=clk}
N 1920 1820 1980 1820 {lab=sn0}
C {lab_pin.sym} 1980 1820 0 1 {name=l1224 lab=sn0}
N 1920 1850 1980 1850 {lab=vdd}
C {lab_pin.sym} 1980 1850 0 1 {name=l1225 lab=vdd}
N 1920 1880 1980 1880 {lab=rsn}
C {lab_pin.sym} 1980 1880 0 1 {name=l1226 lab=rsn}
T {1 fin, as bit 0} 2070 1838 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2500 1850 0 0 {name=Nrstn1 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2480 1850 0 0 {name=l1227 lab=clk}
N 2520 1820 2580 1820 {lab=sn1}
C {lab_pin.sym} 2580 1820 0 1 {name=l1228 lab=sn1}
N 2520 1850 2580 1850 {lab=vdd}
C {lab_pin.sym} 2580 1850 0 1 {name=l1229 lab=vdd}
N 2520 1880 2580 1880 {lab=rsn}
C {lab_pin.sym} 2580 1880 0 1 {name=l1230 lab=rsn}
T {1 fin, as bit 0} 2670 1838 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3100 1850 0 0 {name=Nrstn2 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3080 1850 0 0 {name=l1231 lab=clk}
N 3120 1820 3180 1820 {lab=sn2}
C {lab_pin.sym} 3180 1820 0 1 {name=l1232 lab=sn2}
N 3120 1850 3180 1850 {lab=vdd}
C {lab_pin.sym} 3180 1850 0 1 {name=l1233 lab=vdd}
N 3120 1880 3180 1880 {lab=rsn}
C {lab_pin.sym} 3180 1880 0 1 {name=l1234 lab=rsn}
T {1 fin, as bit 0} 3270 1838 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3700 1850 0 0 {name=Nrstn3 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 3680 1850 0 0 {name=l1235 lab=clk}
N 3720 1820 3780 1820 {lab=sn3}
C {lab_pin.sym} 3780 1820 0 1 {name=l1236 lab=sn3}
N 3720 1850 3780 1850 {lab=vdd}
C {lab_pin.sym} 3780 1850 0 1 {name=l1237 lab=vdd}
N 3720 1880 3780 1880 {lab=rsn}
C {lab_pin.sym} 3780 1880 0 1 {name=l1238 lab=rsn}
T {1 fin, as bit 0} 3870 1838 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4300 1850 0 0 {name=Nrstn4 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 4280 1850 0 0 {name=l1239 lab=clk}
N 4320 1820 4380 1820 {lab=sn4}
C {lab_pin.sym} 4380 1820 0 1 {name=l1240 lab=sn4}
N 4320 1850 4380 1850 {lab=vdd}
C {lab_pin.sym} 4380 1850 0 1 {name=l1241 lab=vdd}
N 4320 1880 4380 1880 {lab=rsn}
C {lab_pin.sym} 4380 1880 0 1 {name=l1242 lab=rsn}
T {1 fin, as bit 0} 4470 1838 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4900 1850 0 0 {name=Nrstn5 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 4880 1850 0 0 {name=l1243 lab=clk}
N 4920 1820 4980 1820 {lab=sn5}
C {lab_pin.sym} 4980 1820 0 1 {name=l1244 lab=sn5}
N 4920 1850 4980 1850 {lab=vdd}
C {lab_pin.sym} 4980 1850 0 1 {name=l1245 lab=vdd}
N 4920 1880 4980 1880 {lab=rsn}
C {lab_pin.sym} 4980 1880 0 1 {name=l1246 lab=rsn}
T {1 fin, as bit 0} 5070 1838 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5500 1850 0 0 {name=Nrstn6 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 5480 1850 0 0 {name=l1247 lab=clk}
N 5520 1820 5580 1820 {lab=sn6}
C {lab_pin.sym} 5580 1820 0 1 {name=l1248 lab=sn6}
N 5520 1850 5580 1850 {lab=vdd}
C {lab_pin.sym} 5580 1850 0 1 {name=l1249 lab=vdd}
N 5520 1880 5580 1880 {lab=rsn}
C {lab_pin.sym} 5580 1880 0 1 {name=l1250 lab=rsn}
T {1 fin, as bit 0} 5670 1838 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch  StrongARM slicer with a signed trim pair} -400 -900 0 0 0.4 0.4 {}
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
T {trim pair DAC: two resistor legs from vdd share a constant current, the code sets its split} 1300 -900 0 0 0.3 0.3 {}
T {trim pair: gates at vdd less the leg drops, the threshold is tn - tp} 1300 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 1300 -700 0 0 {name=Ntrimp model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1280 -700 0 0 {name=l2001 lab=tp}
N 1320 -730 1380 -730 {lab=xp}
C {lab_pin.sym} 1380 -730 0 1 {name=l2002 lab=xp}
N 1320 -700 1380 -700 {lab=vss}
C {lab_pin.sym} 1380 -700 0 1 {name=l2003 lab=vss}
N 1320 -670 1380 -670 {lab=tail}
C {lab_pin.sym} 1380 -670 0 1 {name=l2004 lab=tail}
T {4 fins as the input pair, so the threshold equals tn - tp at any level} 1470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 -550 0 0 {name=Ntrimn model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1280 -550 0 0 {name=l2005 lab=tn}
N 1320 -580 1380 -580 {lab=xn}
C {lab_pin.sym} 1380 -580 0 1 {name=l2006 lab=xn}
N 1320 -550 1380 -550 {lab=vss}
C {lab_pin.sym} 1380 -550 0 1 {name=l2007 lab=vss}
N 1320 -520 1380 -520 {lab=tail}
C {lab_pin.sym} 1380 -520 0 1 {name=l2008 lab=tail}
T {as Ntrimp} 1470 -562 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1300 -400 0 0 {name=Ctp value=20f}
C {lab_pin.sym} 1300 -430 0 0 {name=l2009 lab=tp}
C {lab_pin.sym} 1300 -370 0 0 {name=l2010 lab=vss}
T {20f: holds tp against the tail and x swing} 1360 -412 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1300 -250 0 0 {name=Ctn value=20f}
C {lab_pin.sym} 1300 -280 0 0 {name=l2011 lab=tn}
C {lab_pin.sym} 1300 -220 0 0 {name=l2012 lab=vss}
T {as Ctp} 1360 -262 0 0 0.15 0.15 {}
C {asap7/res.sym} 1300 -100 0 0 {name=Rtp value=4300}
C {lab_pin.sym} 1300 -130 0 0 {name=l2013 lab=vdd}
C {lab_pin.sym} 1300 -70 0 0 {name=l2014 lab=tp}
T {4300: 3 mV a code at tt, half scale drops the summer common mode} 1360 -112 0 0 0.15 0.15 {}
C {asap7/res.sym} 1300 50 0 0 {name=Rtn value=4300}
C {lab_pin.sym} 1300 20 0 0 {name=l2015 lab=vdd}
C {lab_pin.sym} 1300 80 0 0 {name=l2016 lab=tn}
T {as Rtp} 1360 38 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1300 200 0 0 {name=Cxp value=4f}
C {lab_pin.sym} 1300 170 0 0 {name=l2017 lab=xp}
C {lab_pin.sym} 1300 230 0 0 {name=l2018 lab=vss}
T {4f: integration gain, keeps the decision history under 0.5 mV} 1360 188 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1300 350 0 0 {name=Cxn value=4f}
C {lab_pin.sym} 1300 320 0 0 {name=l2019 lab=xn}
C {lab_pin.sym} 1300 380 0 0 {name=l2020 lab=vss}
T {as Cxp} 1360 338 0 0 0.15 0.15 {}
T {unit bias from vbn: 0.31 uA a fin at vbt, cascode gate 110 mV above it} 2800 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 2800 -700 0 0 {name=Nref model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 -700 0 0 {name=l2021 lab=vbn}
N 2820 -730 2880 -730 {lab=pref}
C {lab_pin.sym} 2880 -730 0 1 {name=l2022 lab=pref}
N 2820 -700 2880 -700 {lab=vss}
C {lab_pin.sym} 2880 -700 0 1 {name=l2023 lab=vss}
N 2820 -670 2880 -670 {lab=vss}
C {lab_pin.sym} 2880 -670 0 1 {name=l2024 lab=vss}
T {one vbn mirror fin, 4.9 uA} 2970 -712 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2800 -550 0 0 {name=Npref model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 2780 -550 0 0 {name=l2025 lab=pref}
N 2820 -580 2880 -580 {lab=pref}
C {lab_pin.sym} 2880 -580 0 1 {name=l2026 lab=pref}
N 2820 -550 2880 -550 {lab=vdd}
C {lab_pin.sym} 2880 -550 0 1 {name=l2027 lab=vdd}
N 2820 -520 2880 -520 {lab=vdd}
C {lab_pin.sym} 2880 -520 0 1 {name=l2028 lab=vdd}
T {4 fins: diode of the copy} 2970 -562 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2800 -400 0 0 {name=Npunit model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 2780 -400 0 0 {name=l2029 lab=pref}
N 2820 -430 2880 -430 {lab=vbt}
C {lab_pin.sym} 2880 -430 0 1 {name=l2030 lab=vbt}
N 2820 -400 2880 -400 {lab=vdd}
C {lab_pin.sym} 2880 -400 0 1 {name=l2031 lab=vdd}
N 2820 -370 2880 -370 {lab=vdd}
C {lab_pin.sym} 2880 -370 0 1 {name=l2032 lab=vdd}
T {16 fins: 20 uA into the unit diode, so vbt recovers in 0.2 ns} 2970 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 -250 0 0 {name=Nbt model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 2780 -250 0 0 {name=l2033 lab=vbt}
N 2820 -280 2880 -280 {lab=vbt}
C {lab_pin.sym} 2880 -280 0 1 {name=l2034 lab=vbt}
N 2820 -250 2880 -250 {lab=vss}
C {lab_pin.sym} 2880 -250 0 1 {name=l2035 lab=vss}
N 2820 -220 2880 -220 {lab=vss}
C {lab_pin.sym} 2880 -220 0 1 {name=l2036 lab=vss}
T {64 fins: unit density, 0.31 uA a fin} 2970 -262 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2800 -100 0 0 {name=Cbt value=20f}
C {lab_pin.sym} 2800 -130 0 0 {name=l2037 lab=vbt}
C {lab_pin.sym} 2800 -70 0 0 {name=l2038 lab=vss}
T {20f: holds vbt while the switches steer} 2860 -112 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2800 50 0 0 {name=Npcopy model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 2780 50 0 0 {name=l2039 lab=pref}
N 2820 20 2880 20 {lab=vcas}
C {lab_pin.sym} 2880 20 0 1 {name=l2040 lab=vcas}
N 2820 50 2880 50 {lab=vdd}
C {lab_pin.sym} 2880 50 0 1 {name=l2041 lab=vdd}
N 2820 80 2880 80 {lab=vdd}
C {lab_pin.sym} 2880 80 0 1 {name=l2042 lab=vdd}
T {own copy, so the cascode gate never starves vbt} 2970 38 0 0 0.15 0.15 {}
C {asap7/res.sym} 2800 200 0 0 {name=Rcas value=5600}
C {lab_pin.sym} 2800 170 0 0 {name=l2043 lab=vcas}
C {lab_pin.sym} 2800 230 0 0 {name=l2044 lab=vbc}
T {5600: cascode gate 110 mV above the unit gate} 2860 188 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2800 350 0 0 {name=Nbc model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 2780 350 0 0 {name=l2045 lab=vbc}
N 2820 320 2880 320 {lab=vbc}
C {lab_pin.sym} 2880 320 0 1 {name=l2046 lab=vbc}
N 2820 350 2880 350 {lab=vss}
C {lab_pin.sym} 2880 350 0 1 {name=l2047 lab=vss}
N 2820 380 2880 380 {lab=vss}
C {lab_pin.sym} 2880 380 0 1 {name=l2048 lab=vss}
T {replica of Nbt under the cascode bias} 2970 338 0 0 0.15 0.15 {}
C {asap7/cap.sym} 2800 500 0 0 {name=Ccas value=2f}
C {lab_pin.sym} 2800 470 0 0 {name=l2049 lab=vcas}
C {lab_pin.sym} 2800 530 0 0 {name=l2050 lab=vss}
T {2f: small, so a kick from the legs recovers in 0.1 ns} 2860 488 0 0 0.15 0.15 {}
T {sign: leg x carries the larger current and goes to tp for a positive code} 4300 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 4300 -700 0 0 {name=Nsignp model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 4280 -700 0 0 {name=l2051 lab=dac[7]}
N 4320 -730 4380 -730 {lab=signb}
C {lab_pin.sym} 4380 -730 0 1 {name=l2052 lab=signb}
N 4320 -700 4380 -700 {lab=vdd}
C {lab_pin.sym} 4380 -700 0 1 {name=l2053 lab=vdd}
N 4320 -670 4380 -670 {lab=vdd}
C {lab_pin.sym} 4380 -670 0 1 {name=l2054 lab=vdd}
T {sign inverter, static} 4470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 -550 0 0 {name=Nsignn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 4280 -550 0 0 {name=l2055 lab=dac[7]}
N 4320 -580 4380 -580 {lab=signb}
C {lab_pin.sym} 4380 -580 0 1 {name=l2056 lab=signb}
N 4320 -550 4380 -550 {lab=vss}
C {lab_pin.sym} 4380 -550 0 1 {name=l2057 lab=vss}
N 4320 -520 4380 -520 {lab=vss}
C {lab_pin.sym} 4380 -520 0 1 {name=l2058 lab=vss}
T {sign inverter, static} 4470 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 -400 0 0 {name=Nxp model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4280 -400 0 0 {name=l2059 lab=signb}
N 4320 -430 4380 -430 {lab=tp}
C {lab_pin.sym} 4380 -430 0 1 {name=l2060 lab=tp}
N 4320 -400 4380 -400 {lab=vss}
C {lab_pin.sym} 4380 -400 0 1 {name=l2061 lab=vss}
N 4320 -370 4380 -370 {lab=legx}
C {lab_pin.sym} 4380 -370 0 1 {name=l2062 lab=legx}
T {16 fins: under 10 mV at full scale} 4470 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 -250 0 0 {name=Nyn model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4280 -250 0 0 {name=l2063 lab=signb}
N 4320 -280 4380 -280 {lab=tn}
C {lab_pin.sym} 4380 -280 0 1 {name=l2064 lab=tn}
N 4320 -250 4380 -250 {lab=vss}
C {lab_pin.sym} 4380 -250 0 1 {name=l2065 lab=vss}
N 4320 -220 4380 -220 {lab=legy}
C {lab_pin.sym} 4380 -220 0 1 {name=l2066 lab=legy}
T {as Nxp} 4470 -262 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 -100 0 0 {name=Nxn model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4280 -100 0 0 {name=l2067 lab=dac[7]}
N 4320 -130 4380 -130 {lab=tn}
C {lab_pin.sym} 4380 -130 0 1 {name=l2068 lab=tn}
N 4320 -100 4380 -100 {lab=vss}
C {lab_pin.sym} 4380 -100 0 1 {name=l2069 lab=vss}
N 4320 -70 4380 -70 {lab=legx}
C {lab_pin.sym} 4380 -70 0 1 {name=l2070 lab=legx}
T {as Nxp} 4470 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 50 0 0 {name=Nyp model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 4280 50 0 0 {name=l2071 lab=dac[7]}
N 4320 20 4380 20 {lab=tp}
C {lab_pin.sym} 4380 20 0 1 {name=l2072 lab=tp}
N 4320 50 4380 50 {lab=vss}
C {lab_pin.sym} 4380 50 0 1 {name=l2073 lab=vss}
N 4320 80 4380 80 {lab=legy}
C {lab_pin.sym} 4380 80 0 1 {name=l2074 lab=legy}
T {as Nxp} 4470 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 200 0 0 {name=Nfix model=nmos_lvt nfin=127 l=20n}
C {lab_pin.sym} 4280 200 0 0 {name=l2075 lab=vbt}
N 4320 170 4380 170 {lab=fs}
C {lab_pin.sym} 4380 170 0 1 {name=l2076 lab=fs}
N 4320 200 4380 200 {lab=vss}
C {lab_pin.sym} 4380 200 0 1 {name=l2077 lab=vss}
N 4320 230 4380 230 {lab=vss}
C {lab_pin.sym} 4380 230 0 1 {name=l2078 lab=vss}
T {127 fins: half scale on leg x, equal to all units} 4470 188 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 350 0 0 {name=Nfixc model=nmos_lvt nfin=127 l=20n}
C {lab_pin.sym} 4280 350 0 0 {name=l2079 lab=vcas}
N 4320 320 4380 320 {lab=fx}
C {lab_pin.sym} 4380 320 0 1 {name=l2080 lab=fx}
N 4320 350 4380 350 {lab=vss}
C {lab_pin.sym} 4380 350 0 1 {name=l2081 lab=vss}
N 4320 380 4380 380 {lab=fs}
C {lab_pin.sym} 4380 380 0 1 {name=l2082 lab=fs}
T {cascode of Nfix} 4470 338 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4300 500 0 0 {name=Nfixsw model=nmos_slvt nfin=18 l=20n}
C {lab_pin.sym} 4280 500 0 0 {name=l2083 lab=vdd}
N 4320 470 4380 470 {lab=legx}
C {lab_pin.sym} 4380 470 0 1 {name=l2084 lab=legx}
N 4320 500 4380 500 {lab=vss}
C {lab_pin.sym} 4380 500 0 1 {name=l2085 lab=vss}
N 4320 530 4380 530 {lab=fx}
C {lab_pin.sym} 4380 530 0 1 {name=l2086 lab=fx}
T {always on, matches the bit switches} 4470 488 0 0 0.15 0.15 {}
T {bit 0: 1 units steered to leg x when set, to leg y when clear} 5800 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 5800 -700 0 0 {name=Nu0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5780 -700 0 0 {name=l2087 lab=vbt}
N 5820 -730 5880 -730 {lab=s0}
C {lab_pin.sym} 5880 -730 0 1 {name=l2088 lab=s0}
N 5820 -700 5880 -700 {lab=vss}
C {lab_pin.sym} 5880 -700 0 1 {name=l2089 lab=vss}
N 5820 -670 5880 -670 {lab=vss}
C {lab_pin.sym} 5880 -670 0 1 {name=l2090 lab=vss}
T {1 unit fins} 5970 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5800 -550 0 0 {name=Nc0 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5780 -550 0 0 {name=l2091 lab=vcas}
N 5820 -580 5880 -580 {lab=u0}
C {lab_pin.sym} 5880 -580 0 1 {name=l2092 lab=u0}
N 5820 -550 5880 -550 {lab=vss}
C {lab_pin.sym} 5880 -550 0 1 {name=l2093 lab=vss}
N 5820 -520 5880 -520 {lab=s0}
C {lab_pin.sym} 5880 -520 0 1 {name=l2094 lab=s0}
T {cascode: the unit drain stays put as the bit steers} 5970 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5800 -400 0 0 {name=Nx0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 5780 -400 0 0 {name=l2095 lab=dac[0]}
N 5820 -430 5880 -430 {lab=legx}
C {lab_pin.sym} 5880 -430 0 1 {name=l2096 lab=legx}
N 5820 -400 5880 -400 {lab=vss}
C {lab_pin.sym} 5880 -400 0 1 {name=l2097 lab=vss}
N 5820 -370 5880 -370 {lab=u0}
C {lab_pin.sym} 5880 -370 0 1 {name=l2098 lab=u0}
T {1 fin: steering switch, drop under 20 mV} 5970 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5800 -250 0 0 {name=Ny0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 5780 -250 0 0 {name=l2099 lab=b0}
N 5820 -280 5880 -280 {lab=legy}
C {lab_pin.sym} 5880 -280 0 1 {name=l2100 lab=legy}
N 5820 -250 5880 -250 {lab=vss}
C {lab_pin.sym} 5880 -250 0 1 {name=l2101 lab=vss}
N 5820 -220 5880 -220 {lab=u0}
C {lab_pin.sym} 5880 -220 0 1 {name=l2102 lab=u0}
T {as Nx0} 5970 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5800 -100 0 0 {name=Nip0 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 5780 -100 0 0 {name=l2103 lab=dac[0]}
N 5820 -130 5880 -130 {lab=b0}
C {lab_pin.sym} 5880 -130 0 1 {name=l2104 lab=b0}
N 5820 -100 5880 -100 {lab=vdd}
C {lab_pin.sym} 5880 -100 0 1 {name=l2105 lab=vdd}
N 5820 -70 5880 -70 {lab=vdd}
C {lab_pin.sym} 5880 -70 0 1 {name=l2106 lab=vdd}
T {complement of the bit, static} 5970 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5800 50 0 0 {name=Nin0 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 5780 50 0 0 {name=l2107 lab=dac[0]}
N 5820 20 5880 20 {lab=b0}
C {lab_pin.sym} 5880 20 0 1 {name=l2108 lab=b0}
N 5820 50 5880 50 {lab=vss}
C {lab_pin.sym} 5880 50 0 1 {name=l2109 lab=vss}
N 5820 80 5880 80 {lab=vss}
C {lab_pin.sym} 5880 80 0 1 {name=l2110 lab=vss}
T {complement of the bit, static} 5970 38 0 0 0.15 0.15 {}
T {bit 1: 2 units steered to leg x when set, to leg y when clear} 7300 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 7300 -700 0 0 {name=Nu1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 7280 -700 0 0 {name=l2111 lab=vbt}
N 7320 -730 7380 -730 {lab=s1}
C {lab_pin.sym} 7380 -730 0 1 {name=l2112 lab=s1}
N 7320 -700 7380 -700 {lab=vss}
C {lab_pin.sym} 7380 -700 0 1 {name=l2113 lab=vss}
N 7320 -670 7380 -670 {lab=vss}
C {lab_pin.sym} 7380 -670 0 1 {name=l2114 lab=vss}
T {2 unit fins} 7470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7300 -550 0 0 {name=Nc1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 7280 -550 0 0 {name=l2115 lab=vcas}
N 7320 -580 7380 -580 {lab=u1}
C {lab_pin.sym} 7380 -580 0 1 {name=l2116 lab=u1}
N 7320 -550 7380 -550 {lab=vss}
C {lab_pin.sym} 7380 -550 0 1 {name=l2117 lab=vss}
N 7320 -520 7380 -520 {lab=s1}
C {lab_pin.sym} 7380 -520 0 1 {name=l2118 lab=s1}
T {cascode: the unit drain stays put as the bit steers} 7470 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7300 -400 0 0 {name=Nx1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 7280 -400 0 0 {name=l2119 lab=dac[1]}
N 7320 -430 7380 -430 {lab=legx}
C {lab_pin.sym} 7380 -430 0 1 {name=l2120 lab=legx}
N 7320 -400 7380 -400 {lab=vss}
C {lab_pin.sym} 7380 -400 0 1 {name=l2121 lab=vss}
N 7320 -370 7380 -370 {lab=u1}
C {lab_pin.sym} 7380 -370 0 1 {name=l2122 lab=u1}
T {1 fin: steering switch, drop under 20 mV} 7470 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7300 -250 0 0 {name=Ny1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 7280 -250 0 0 {name=l2123 lab=b1}
N 7320 -280 7380 -280 {lab=legy}
C {lab_pin.sym} 7380 -280 0 1 {name=l2124 lab=legy}
N 7320 -250 7380 -250 {lab=vss}
C {lab_pin.sym} 7380 -250 0 1 {name=l2125 lab=vss}
N 7320 -220 7380 -220 {lab=u1}
C {lab_pin.sym} 7380 -220 0 1 {name=l2126 lab=u1}
T {as Nx1} 7470 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 7300 -100 0 0 {name=Nip1 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 7280 -100 0 0 {name=l2127 lab=dac[1]}
N 7320 -130 7380 -130 {lab=b1}
C {lab_pin.sym} 7380 -130 0 1 {name=l2128 lab=b1}
N 7320 -100 7380 -100 {lab=vdd}
C {lab_pin.sym} 7380 -100 0 1 {name=l2129 lab=vdd}
N 7320 -70 7380 -70 {lab=vdd}
C {lab_pin.sym} 7380 -70 0 1 {name=l2130 lab=vdd}
T {complement of the bit, static} 7470 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7300 50 0 0 {name=Nin1 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 7280 50 0 0 {name=l2131 lab=dac[1]}
N 7320 20 7380 20 {lab=b1}
C {lab_pin.sym} 7380 20 0 1 {name=l2132 lab=b1}
N 7320 50 7380 50 {lab=vss}
C {lab_pin.sym} 7380 50 0 1 {name=l2133 lab=vss}
N 7320 80 7380 80 {lab=vss}
C {lab_pin.sym} 7380 80 0 1 {name=l2134 lab=vss}
T {complement of the bit, static} 7470 38 0 0 0.15 0.15 {}
T {bit 2: 4 units steered to leg x when set, to leg y when clear} 8800 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 8800 -700 0 0 {name=Nu2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 8780 -700 0 0 {name=l2135 lab=vbt}
N 8820 -730 8880 -730 {lab=s2}
C {lab_pin.sym} 8880 -730 0 1 {name=l2136 lab=s2}
N 8820 -700 8880 -700 {lab=vss}
C {lab_pin.sym} 8880 -700 0 1 {name=l2137 lab=vss}
N 8820 -670 8880 -670 {lab=vss}
C {lab_pin.sym} 8880 -670 0 1 {name=l2138 lab=vss}
T {4 unit fins} 8970 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 8800 -550 0 0 {name=Nc2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 8780 -550 0 0 {name=l2139 lab=vcas}
N 8820 -580 8880 -580 {lab=u2}
C {lab_pin.sym} 8880 -580 0 1 {name=l2140 lab=u2}
N 8820 -550 8880 -550 {lab=vss}
C {lab_pin.sym} 8880 -550 0 1 {name=l2141 lab=vss}
N 8820 -520 8880 -520 {lab=s2}
C {lab_pin.sym} 8880 -520 0 1 {name=l2142 lab=s2}
T {cascode: the unit drain stays put as the bit steers} 8970 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 8800 -400 0 0 {name=Nx2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 8780 -400 0 0 {name=l2143 lab=dac[2]}
N 8820 -430 8880 -430 {lab=legx}
C {lab_pin.sym} 8880 -430 0 1 {name=l2144 lab=legx}
N 8820 -400 8880 -400 {lab=vss}
C {lab_pin.sym} 8880 -400 0 1 {name=l2145 lab=vss}
N 8820 -370 8880 -370 {lab=u2}
C {lab_pin.sym} 8880 -370 0 1 {name=l2146 lab=u2}
T {1 fin: steering switch, drop under 20 mV} 8970 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 8800 -250 0 0 {name=Ny2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 8780 -250 0 0 {name=l2147 lab=b2}
N 8820 -280 8880 -280 {lab=legy}
C {lab_pin.sym} 8880 -280 0 1 {name=l2148 lab=legy}
N 8820 -250 8880 -250 {lab=vss}
C {lab_pin.sym} 8880 -250 0 1 {name=l2149 lab=vss}
N 8820 -220 8880 -220 {lab=u2}
C {lab_pin.sym} 8880 -220 0 1 {name=l2150 lab=u2}
T {as Nx2} 8970 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 8800 -100 0 0 {name=Nip2 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 8780 -100 0 0 {name=l2151 lab=dac[2]}
N 8820 -130 8880 -130 {lab=b2}
C {lab_pin.sym} 8880 -130 0 1 {name=l2152 lab=b2}
N 8820 -100 8880 -100 {lab=vdd}
C {lab_pin.sym} 8880 -100 0 1 {name=l2153 lab=vdd}
N 8820 -70 8880 -70 {lab=vdd}
C {lab_pin.sym} 8880 -70 0 1 {name=l2154 lab=vdd}
T {complement of the bit, static} 8970 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 8800 50 0 0 {name=Nin2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 8780 50 0 0 {name=l2155 lab=dac[2]}
N 8820 20 8880 20 {lab=b2}
C {lab_pin.sym} 8880 20 0 1 {name=l2156 lab=b2}
N 8820 50 8880 50 {lab=vss}
C {lab_pin.sym} 8880 50 0 1 {name=l2157 lab=vss}
N 8820 80 8880 80 {lab=vss}
C {lab_pin.sym} 8880 80 0 1 {name=l2158 lab=vss}
T {complement of the bit, static} 8970 38 0 0 0.15 0.15 {}
T {bit 3: 8 units steered to leg x when set, to leg y when clear} 10300 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 10300 -700 0 0 {name=Nu3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 10280 -700 0 0 {name=l2159 lab=vbt}
N 10320 -730 10380 -730 {lab=s3}
C {lab_pin.sym} 10380 -730 0 1 {name=l2160 lab=s3}
N 10320 -700 10380 -700 {lab=vss}
C {lab_pin.sym} 10380 -700 0 1 {name=l2161 lab=vss}
N 10320 -670 10380 -670 {lab=vss}
C {lab_pin.sym} 10380 -670 0 1 {name=l2162 lab=vss}
T {8 unit fins} 10470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 10300 -550 0 0 {name=Nc3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 10280 -550 0 0 {name=l2163 lab=vcas}
N 10320 -580 10380 -580 {lab=u3}
C {lab_pin.sym} 10380 -580 0 1 {name=l2164 lab=u3}
N 10320 -550 10380 -550 {lab=vss}
C {lab_pin.sym} 10380 -550 0 1 {name=l2165 lab=vss}
N 10320 -520 10380 -520 {lab=s3}
C {lab_pin.sym} 10380 -520 0 1 {name=l2166 lab=s3}
T {cascode: the unit drain stays put as the bit steers} 10470 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 10300 -400 0 0 {name=Nx3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 10280 -400 0 0 {name=l2167 lab=dac[3]}
N 10320 -430 10380 -430 {lab=legx}
C {lab_pin.sym} 10380 -430 0 1 {name=l2168 lab=legx}
N 10320 -400 10380 -400 {lab=vss}
C {lab_pin.sym} 10380 -400 0 1 {name=l2169 lab=vss}
N 10320 -370 10380 -370 {lab=u3}
C {lab_pin.sym} 10380 -370 0 1 {name=l2170 lab=u3}
T {1 fin: steering switch, drop under 20 mV} 10470 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 10300 -250 0 0 {name=Ny3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 10280 -250 0 0 {name=l2171 lab=b3}
N 10320 -280 10380 -280 {lab=legy}
C {lab_pin.sym} 10380 -280 0 1 {name=l2172 lab=legy}
N 10320 -250 10380 -250 {lab=vss}
C {lab_pin.sym} 10380 -250 0 1 {name=l2173 lab=vss}
N 10320 -220 10380 -220 {lab=u3}
C {lab_pin.sym} 10380 -220 0 1 {name=l2174 lab=u3}
T {as Nx3} 10470 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 10300 -100 0 0 {name=Nip3 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 10280 -100 0 0 {name=l2175 lab=dac[3]}
N 10320 -130 10380 -130 {lab=b3}
C {lab_pin.sym} 10380 -130 0 1 {name=l2176 lab=b3}
N 10320 -100 10380 -100 {lab=vdd}
C {lab_pin.sym} 10380 -100 0 1 {name=l2177 lab=vdd}
N 10320 -70 10380 -70 {lab=vdd}
C {lab_pin.sym} 10380 -70 0 1 {name=l2178 lab=vdd}
T {complement of the bit, static} 10470 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 10300 50 0 0 {name=Nin3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 10280 50 0 0 {name=l2179 lab=dac[3]}
N 10320 20 10380 20 {lab=b3}
C {lab_pin.sym} 10380 20 0 1 {name=l2180 lab=b3}
N 10320 50 10380 50 {lab=vss}
C {lab_pin.sym} 10380 50 0 1 {name=l2181 lab=vss}
N 10320 80 10380 80 {lab=vss}
C {lab_pin.sym} 10380 80 0 1 {name=l2182 lab=vss}
T {complement of the bit, static} 10470 38 0 0 0.15 0.15 {}
T {bit 4: 16 units steered to leg x when set, to leg y when clear} 11800 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 11800 -700 0 0 {name=Nu4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 11780 -700 0 0 {name=l2183 lab=vbt}
N 11820 -730 11880 -730 {lab=s4}
C {lab_pin.sym} 11880 -730 0 1 {name=l2184 lab=s4}
N 11820 -700 11880 -700 {lab=vss}
C {lab_pin.sym} 11880 -700 0 1 {name=l2185 lab=vss}
N 11820 -670 11880 -670 {lab=vss}
C {lab_pin.sym} 11880 -670 0 1 {name=l2186 lab=vss}
T {16 unit fins} 11970 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 11800 -550 0 0 {name=Nc4 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 11780 -550 0 0 {name=l2187 lab=vcas}
N 11820 -580 11880 -580 {lab=u4}
C {lab_pin.sym} 11880 -580 0 1 {name=l2188 lab=u4}
N 11820 -550 11880 -550 {lab=vss}
C {lab_pin.sym} 11880 -550 0 1 {name=l2189 lab=vss}
N 11820 -520 11880 -520 {lab=s4}
C {lab_pin.sym} 11880 -520 0 1 {name=l2190 lab=s4}
T {cascode: the unit drain stays put as the bit steers} 11970 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 11800 -400 0 0 {name=Nx4 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 11780 -400 0 0 {name=l2191 lab=dac[4]}
N 11820 -430 11880 -430 {lab=legx}
C {lab_pin.sym} 11880 -430 0 1 {name=l2192 lab=legx}
N 11820 -400 11880 -400 {lab=vss}
C {lab_pin.sym} 11880 -400 0 1 {name=l2193 lab=vss}
N 11820 -370 11880 -370 {lab=u4}
C {lab_pin.sym} 11880 -370 0 1 {name=l2194 lab=u4}
T {2 fins: steering switch, drop under 20 mV} 11970 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 11800 -250 0 0 {name=Ny4 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 11780 -250 0 0 {name=l2195 lab=b4}
N 11820 -280 11880 -280 {lab=legy}
C {lab_pin.sym} 11880 -280 0 1 {name=l2196 lab=legy}
N 11820 -250 11880 -250 {lab=vss}
C {lab_pin.sym} 11880 -250 0 1 {name=l2197 lab=vss}
N 11820 -220 11880 -220 {lab=u4}
C {lab_pin.sym} 11880 -220 0 1 {name=l2198 lab=u4}
T {as Nx4} 11970 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 11800 -100 0 0 {name=Nip4 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 11780 -100 0 0 {name=l2199 lab=dac[4]}
N 11820 -130 11880 -130 {lab=b4}
C {lab_pin.sym} 11880 -130 0 1 {name=l2200 lab=b4}
N 11820 -100 11880 -100 {lab=vdd}
C {lab_pin.sym} 11880 -100 0 1 {name=l2201 lab=vdd}
N 11820 -70 11880 -70 {lab=vdd}
C {lab_pin.sym} 11880 -70 0 1 {name=l2202 lab=vdd}
T {complement of the bit, static} 11970 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 11800 50 0 0 {name=Nin4 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 11780 50 0 0 {name=l2203 lab=dac[4]}
N 11820 20 11880 20 {lab=b4}
C {lab_pin.sym} 11880 20 0 1 {name=l2204 lab=b4}
N 11820 50 11880 50 {lab=vss}
C {lab_pin.sym} 11880 50 0 1 {name=l2205 lab=vss}
N 11820 80 11880 80 {lab=vss}
C {lab_pin.sym} 11880 80 0 1 {name=l2206 lab=vss}
T {complement of the bit, static} 11970 38 0 0 0.15 0.15 {}
T {bit 5: 32 units steered to leg x when set, to leg y when clear} 13300 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 13300 -700 0 0 {name=Nu5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 13280 -700 0 0 {name=l2207 lab=vbt}
N 13320 -730 13380 -730 {lab=s5}
C {lab_pin.sym} 13380 -730 0 1 {name=l2208 lab=s5}
N 13320 -700 13380 -700 {lab=vss}
C {lab_pin.sym} 13380 -700 0 1 {name=l2209 lab=vss}
N 13320 -670 13380 -670 {lab=vss}
C {lab_pin.sym} 13380 -670 0 1 {name=l2210 lab=vss}
T {32 unit fins} 13470 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 13300 -550 0 0 {name=Nc5 model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 13280 -550 0 0 {name=l2211 lab=vcas}
N 13320 -580 13380 -580 {lab=u5}
C {lab_pin.sym} 13380 -580 0 1 {name=l2212 lab=u5}
N 13320 -550 13380 -550 {lab=vss}
C {lab_pin.sym} 13380 -550 0 1 {name=l2213 lab=vss}
N 13320 -520 13380 -520 {lab=s5}
C {lab_pin.sym} 13380 -520 0 1 {name=l2214 lab=s5}
T {cascode: the unit drain stays put as the bit steers} 13470 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 13300 -400 0 0 {name=Nx5 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 13280 -400 0 0 {name=l2215 lab=dac[5]}
N 13320 -430 13380 -430 {lab=legx}
C {lab_pin.sym} 13380 -430 0 1 {name=l2216 lab=legx}
N 13320 -400 13380 -400 {lab=vss}
C {lab_pin.sym} 13380 -400 0 1 {name=l2217 lab=vss}
N 13320 -370 13380 -370 {lab=u5}
C {lab_pin.sym} 13380 -370 0 1 {name=l2218 lab=u5}
T {4 fins: steering switch, drop under 20 mV} 13470 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 13300 -250 0 0 {name=Ny5 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 13280 -250 0 0 {name=l2219 lab=b5}
N 13320 -280 13380 -280 {lab=legy}
C {lab_pin.sym} 13380 -280 0 1 {name=l2220 lab=legy}
N 13320 -250 13380 -250 {lab=vss}
C {lab_pin.sym} 13380 -250 0 1 {name=l2221 lab=vss}
N 13320 -220 13380 -220 {lab=u5}
C {lab_pin.sym} 13380 -220 0 1 {name=l2222 lab=u5}
T {as Nx5} 13470 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 13300 -100 0 0 {name=Nip5 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 13280 -100 0 0 {name=l2223 lab=dac[5]}
N 13320 -130 13380 -130 {lab=b5}
C {lab_pin.sym} 13380 -130 0 1 {name=l2224 lab=b5}
N 13320 -100 13380 -100 {lab=vdd}
C {lab_pin.sym} 13380 -100 0 1 {name=l2225 lab=vdd}
N 13320 -70 13380 -70 {lab=vdd}
C {lab_pin.sym} 13380 -70 0 1 {name=l2226 lab=vdd}
T {complement of the bit, static} 13470 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 13300 50 0 0 {name=Nin5 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 13280 50 0 0 {name=l2227 lab=dac[5]}
N 13320 20 13380 20 {lab=b5}
C {lab_pin.sym} 13380 20 0 1 {name=l2228 lab=b5}
N 13320 50 13380 50 {lab=vss}
C {lab_pin.sym} 13380 50 0 1 {name=l2229 lab=vss}
N 13320 80 13380 80 {lab=vss}
C {lab_pin.sym} 13380 80 0 1 {name=l2230 lab=vss}
T {complement of the bit, static} 13470 38 0 0 0.15 0.15 {}
T {bit 6: 64 units steered to leg x when set, to leg y when clear} 14800 -820 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 14800 -700 0 0 {name=Nu6 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 14780 -700 0 0 {name=l2231 lab=vbt}
N 14820 -730 14880 -730 {lab=s6}
C {lab_pin.sym} 14880 -730 0 1 {name=l2232 lab=s6}
N 14820 -700 14880 -700 {lab=vss}
C {lab_pin.sym} 14880 -700 0 1 {name=l2233 lab=vss}
N 14820 -670 14880 -670 {lab=vss}
C {lab_pin.sym} 14880 -670 0 1 {name=l2234 lab=vss}
T {64 unit fins} 14970 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 14800 -550 0 0 {name=Nc6 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 14780 -550 0 0 {name=l2235 lab=vcas}
N 14820 -580 14880 -580 {lab=u6}
C {lab_pin.sym} 14880 -580 0 1 {name=l2236 lab=u6}
N 14820 -550 14880 -550 {lab=vss}
C {lab_pin.sym} 14880 -550 0 1 {name=l2237 lab=vss}
N 14820 -520 14880 -520 {lab=s6}
C {lab_pin.sym} 14880 -520 0 1 {name=l2238 lab=s6}
T {cascode: the unit drain stays put as the bit steers} 14970 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 14800 -400 0 0 {name=Nx6 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 14780 -400 0 0 {name=l2239 lab=dac[6]}
N 14820 -430 14880 -430 {lab=legx}
C {lab_pin.sym} 14880 -430 0 1 {name=l2240 lab=legx}
N 14820 -400 14880 -400 {lab=vss}
C {lab_pin.sym} 14880 -400 0 1 {name=l2241 lab=vss}
N 14820 -370 14880 -370 {lab=u6}
C {lab_pin.sym} 14880 -370 0 1 {name=l2242 lab=u6}
T {8 fins: steering switch, drop under 20 mV} 14970 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 14800 -250 0 0 {name=Ny6 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 14780 -250 0 0 {name=l2243 lab=b6}
N 14820 -280 14880 -280 {lab=legy}
C {lab_pin.sym} 14880 -280 0 1 {name=l2244 lab=legy}
N 14820 -250 14880 -250 {lab=vss}
C {lab_pin.sym} 14880 -250 0 1 {name=l2245 lab=vss}
N 14820 -220 14880 -220 {lab=u6}
C {lab_pin.sym} 14880 -220 0 1 {name=l2246 lab=u6}
T {as Nx6} 14970 -262 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 14800 -100 0 0 {name=Nip6 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 14780 -100 0 0 {name=l2247 lab=dac[6]}
N 14820 -130 14880 -130 {lab=b6}
C {lab_pin.sym} 14880 -130 0 1 {name=l2248 lab=b6}
N 14820 -100 14880 -100 {lab=vdd}
C {lab_pin.sym} 14880 -100 0 1 {name=l2249 lab=vdd}
N 14820 -70 14880 -70 {lab=vdd}
C {lab_pin.sym} 14880 -70 0 1 {name=l2250 lab=vdd}
T {complement of the bit, static} 14970 -112 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 14800 50 0 0 {name=Nin6 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 14780 50 0 0 {name=l2251 lab=dac[6]}
N 14820 20 14880 20 {lab=b6}
C {lab_pin.sym} 14880 20 0 1 {name=l2252 lab=b6}
N 14820 50 14880 50 {lab=vss}
C {lab_pin.sym} 14880 50 0 1 {name=l2253 lab=vss}
N 14820 80 14880 80 {lab=vss}
C {lab_pin.sym} 14880 80 0 1 {name=l2254 lab=vss}
T {complement of the bit, static} 14970 38 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch  NAND SR latch with pull-down assist} -400 -900 0 0 0.4 0.4 {}
T {sp low sets q, sn low clears q, both high hold. qd and qdb are buffered copies} -400 -860 0 0 0.25 0.25 {}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=sp}
C {ipin.sym} -400 -750 0 0 {name=p2 lab=sn}
C {opin.sym} -400 -720 0 0 {name=p3 lab=q}
C {opin.sym} -400 -690 0 0 {name=p4 lab=qb}
C {opin.sym} -400 -660 0 0 {name=p5 lab=qd}
C {opin.sym} -400 -630 0 0 {name=p6 lab=qdb}
C {iopin.sym} -400 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p8 lab=vss}
T {q = NAND(sp, qb)} 0 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -700 0 0 {name=Nqsetp model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} -20 -700 0 0 {name=l1 lab=sp}
N 20 -730 80 -730 {lab=q}
C {lab_pin.sym} 80 -730 0 1 {name=l2 lab=q}
N 20 -700 80 -700 {lab=vdd}
C {lab_pin.sym} 80 -700 0 1 {name=l3 lab=vdd}
N 20 -670 80 -670 {lab=vdd}
C {lab_pin.sym} 80 -670 0 1 {name=l4 lab=vdd}
T {drives q up into the tap-1 load} 170 -712 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -550 0 0 {name=Nqholdp model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 -550 0 0 {name=l5 lab=qb}
N 20 -580 80 -580 {lab=q}
C {lab_pin.sym} 80 -580 0 1 {name=l6 lab=q}
N 20 -550 80 -550 {lab=vdd}
C {lab_pin.sym} 80 -550 0 1 {name=l7 lab=vdd}
N 20 -520 80 -520 {lab=vdd}
C {lab_pin.sym} 80 -520 0 1 {name=l8 lab=vdd}
T {keeper only} 170 -562 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 -400 0 0 {name=Nqholdn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=qb}
N 20 -430 80 -430 {lab=q}
C {lab_pin.sym} 80 -430 0 1 {name=l10 lab=q}
N 20 -400 80 -400 {lab=vss}
C {lab_pin.sym} 80 -400 0 1 {name=l11 lab=vss}
N 20 -370 80 -370 {lab=mq}
C {lab_pin.sym} 80 -370 0 1 {name=l12 lab=mq}
T {keeper only} 170 -412 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 -250 0 0 {name=Nqinn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 -250 0 0 {name=l13 lab=sp}
N 20 -280 80 -280 {lab=mq}
C {lab_pin.sym} 80 -280 0 1 {name=l14 lab=mq}
N 20 -250 80 -250 {lab=vss}
C {lab_pin.sym} 80 -250 0 1 {name=l15 lab=vss}
N 20 -220 80 -220 {lab=vss}
C {lab_pin.sym} 80 -220 0 1 {name=l16 lab=vss}
T {sp at the bottom: its gate load does not depend on the held state} 170 -262 0 0 0.15 0.15 {}
T {qb = NAND(sn, q)} 600 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 600 -700 0 0 {name=Nqbsetp model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 580 -700 0 0 {name=l17 lab=sn}
N 620 -730 680 -730 {lab=qb}
C {lab_pin.sym} 680 -730 0 1 {name=l18 lab=qb}
N 620 -700 680 -700 {lab=vdd}
C {lab_pin.sym} 680 -700 0 1 {name=l19 lab=vdd}
N 620 -670 680 -670 {lab=vdd}
C {lab_pin.sym} 680 -670 0 1 {name=l20 lab=vdd}
C {asap7/pfet.sym} 600 -550 0 0 {name=Nqbholdp model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 -550 0 0 {name=l21 lab=q}
N 620 -580 680 -580 {lab=qb}
C {lab_pin.sym} 680 -580 0 1 {name=l22 lab=qb}
N 620 -550 680 -550 {lab=vdd}
C {lab_pin.sym} 680 -550 0 1 {name=l23 lab=vdd}
N 620 -520 680 -520 {lab=vdd}
C {lab_pin.sym} 680 -520 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 600 -400 0 0 {name=Nqbholdn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 -400 0 0 {name=l25 lab=q}
N 620 -430 680 -430 {lab=qb}
C {lab_pin.sym} 680 -430 0 1 {name=l26 lab=qb}
N 620 -400 680 -400 {lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l27 lab=vss}
N 620 -370 680 -370 {lab=mqb}
C {lab_pin.sym} 680 -370 0 1 {name=l28 lab=mqb}
C {asap7/nfet.sym} 600 -250 0 0 {name=Nqbinn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 -250 0 0 {name=l29 lab=sn}
N 620 -280 680 -280 {lab=mqb}
C {lab_pin.sym} 680 -280 0 1 {name=l30 lab=mqb}
N 620 -250 680 -250 {lab=vss}
C {lab_pin.sym} 680 -250 0 1 {name=l31 lab=vss}
N 620 -220 680 -220 {lab=vss}
C {lab_pin.sym} 680 -220 0 1 {name=l32 lab=vss}
T {assist: the falling input also pulls the other output down} 0 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 50 0 0 {name=Nspinvp model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 50 0 0 {name=l33 lab=sp}
N 20 20 80 20 {lab=spb}
C {lab_pin.sym} 80 20 0 1 {name=l34 lab=spb}
N 20 50 80 50 {lab=vdd}
C {lab_pin.sym} 80 50 0 1 {name=l35 lab=vdd}
N 20 80 80 80 {lab=vdd}
C {lab_pin.sym} 80 80 0 1 {name=l36 lab=vdd}
T {trip point above the common droop of sp and sn} 170 38 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nspinvn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 200 0 0 {name=l37 lab=sp}
N 20 170 80 170 {lab=spb}
C {lab_pin.sym} 80 170 0 1 {name=l38 lab=spb}
N 20 200 80 200 {lab=vss}
C {lab_pin.sym} 80 200 0 1 {name=l39 lab=vss}
N 20 230 80 230 {lab=vss}
C {lab_pin.sym} 80 230 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 0 350 0 0 {name=Nqbclear model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} -20 350 0 0 {name=l41 lab=spb}
N 20 320 80 320 {lab=qb}
C {lab_pin.sym} 80 320 0 1 {name=l42 lab=qb}
N 20 350 80 350 {lab=vss}
C {lab_pin.sym} 80 350 0 1 {name=l43 lab=vss}
N 20 380 80 380 {lab=vss}
C {lab_pin.sym} 80 380 0 1 {name=l44 lab=vss}
T {moves qb with q, not after it} 170 338 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 50 0 0 {name=Nsninvp model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 580 50 0 0 {name=l45 lab=sn}
N 620 20 680 20 {lab=snb}
C {lab_pin.sym} 680 20 0 1 {name=l46 lab=snb}
N 620 50 680 50 {lab=vdd}
C {lab_pin.sym} 680 50 0 1 {name=l47 lab=vdd}
N 620 80 680 80 {lab=vdd}
C {lab_pin.sym} 680 80 0 1 {name=l48 lab=vdd}
C {asap7/nfet.sym} 600 200 0 0 {name=Nsninvn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 200 0 0 {name=l49 lab=sn}
N 620 170 680 170 {lab=snb}
C {lab_pin.sym} 680 170 0 1 {name=l50 lab=snb}
N 620 200 680 200 {lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l51 lab=vss}
N 620 230 680 230 {lab=vss}
C {lab_pin.sym} 680 230 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 600 350 0 0 {name=Nqclear model=nmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 580 350 0 0 {name=l53 lab=snb}
N 620 320 680 320 {lab=q}
C {lab_pin.sym} 680 320 0 1 {name=l54 lab=q}
N 620 350 680 350 {lab=vss}
C {lab_pin.sym} 680 350 0 1 {name=l55 lab=vss}
N 620 380 680 380 {lab=vss}
C {lab_pin.sym} 680 380 0 1 {name=l56 lab=vss}
T {buffers for tap 2 and the deserialiser} 1200 -820 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1200 -700 0 0 {name=Nqdp model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1180 -700 0 0 {name=l57 lab=qb}
N 1220 -730 1280 -730 {lab=qd}
C {lab_pin.sym} 1280 -730 0 1 {name=l58 lab=qd}
N 1220 -700 1280 -700 {lab=vdd}
C {lab_pin.sym} 1280 -700 0 1 {name=l59 lab=vdd}
N 1220 -670 1280 -670 {lab=vdd}
C {lab_pin.sym} 1280 -670 0 1 {name=l60 lab=vdd}
T {one fin: light load on qb} 1370 -712 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 -550 0 0 {name=Nqdn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1180 -550 0 0 {name=l61 lab=qb}
N 1220 -580 1280 -580 {lab=qd}
C {lab_pin.sym} 1280 -580 0 1 {name=l62 lab=qd}
N 1220 -550 1280 -550 {lab=vss}
C {lab_pin.sym} 1280 -550 0 1 {name=l63 lab=vss}
N 1220 -520 1280 -520 {lab=vss}
C {lab_pin.sym} 1280 -520 0 1 {name=l64 lab=vss}
C {asap7/pfet.sym} 1200 -400 0 0 {name=Nqdbp model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1180 -400 0 0 {name=l65 lab=q}
N 1220 -430 1280 -430 {lab=qdb}
C {lab_pin.sym} 1280 -430 0 1 {name=l66 lab=qdb}
N 1220 -400 1280 -400 {lab=vdd}
C {lab_pin.sym} 1280 -400 0 1 {name=l67 lab=vdd}
N 1220 -370 1280 -370 {lab=vdd}
C {lab_pin.sym} 1280 -370 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1200 -250 0 0 {name=Nqdbn model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1180 -250 0 0 {name=l69 lab=q}
N 1220 -280 1280 -280 {lab=qdb}
C {lab_pin.sym} 1280 -280 0 1 {name=l70 lab=qdb}
N 1220 -250 1280 -250 {lab=vss}
C {lab_pin.sym} 1280 -250 0 1 {name=l71 lab=vss}
N 1220 -220 1280 -220 {lab=vss}
C {lab_pin.sym} 1280 -220 0 1 {name=l72 lab=vss}

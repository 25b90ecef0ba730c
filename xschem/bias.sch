v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================} -200 -480 0 0 0.3 0.3 {}
T {bias.sch  reference mirror with a regulated output} -200 -450 0 0 0.4 0.4 {}
T {========================================================================} -200 -410 0 0 0.3 0.3 {}
T {iref is 20 uA from the bench, so N1 carries 5 uA a fin. Its gate is driven, not tied to its drain.} -200 -370 0 0 0.2 0.2 {}
T {Ncas holds the drain of N1 near its gate. Nfollow, gated by iref, drives the node drive, and Rsense returns it to the gate of N1.} -200 -345 0 0 0.2 0.2 {}
T {The loop settles the gate of N1 where N1 carries iref exactly, and Rout with C1 filters drive into vbn.} -200 -320 0 0 0.2 0.2 {}
T {While charge is high, N1 takes its gate from a small replica of the follower and Rout is shorted.} -200 -295 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=iref}
C {opin.sym} 300 -240 0 0 {name=p2 lab=vbn}
C {iopin.sym} 300 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} 300 -160 0 0 {name=p4 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sense}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fins: 5 uA a fin, the unit of every mirror} 40 -55 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 0 0 0 {name=Ncas model=nmos_slvt nfin=14 l=20n}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 720 -30 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {14 fins: holds ref 6 to 11 mV under vbn, so the unit current is at least the plain diode's} 740 -55 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 0 0 0 {name=Nfollow model=nmos_slvt nfin=80 l=20n}
C {lab_pin.sym} 1380 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 1420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=drive}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {80 fins, 1.25 uA a fin: near the density of Ncas, and gm for a loop near 2 GHz} 1440 -55 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 150 0 0 {name=Nsink model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=drive}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=drive}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
T {20 fins: a diode at the density of N1, so the follower current (100 uA) follows iref} 40 95 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 150 0 0 {name=Nreplica model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 680 150 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 720 120 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 180 0 1 {name=l19 lab=replica}
C {lab_pin.sym} 720 150 0 1 {name=l20 lab=vss}
T {1/20 of Nfollow} 740 95 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 150 0 0 {name=Nreplica_sink model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1380 150 0 0 {name=l21 lab=replica}
C {lab_pin.sym} 1420 120 0 1 {name=l22 lab=replica}
C {lab_pin.sym} 1420 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l24 lab=vss}
T {1/20 of Nsink, so replica sits within 2 mV of drive} 1440 95 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 300 0 0 {name=Nhold model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=charge}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=replica}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=sense}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {2 fins: carries only the gate charge of N1} 40 245 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 300 0 0 {name=Nbypass model=nmos_slvt nfin=48 l=20n}
C {lab_pin.sym} 680 300 0 0 {name=l29 lab=charge}
C {lab_pin.sym} 720 270 0 1 {name=l30 lab=drive}
C {lab_pin.sym} 720 330 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=vss}
T {48 fins: charges C1 fast enough with 0.3 V on its gate at ss_cold} 740 245 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 450 0 0 {name=Ntimer1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 450 0 0 {name=l33 lab=timer}
C {lab_pin.sym} 20 420 0 1 {name=l34 lab=timer_b}
C {lab_pin.sym} 20 480 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l36 lab=vss}
T {1 fin: the timer node sees only this inverter} 40 395 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 700 450 0 0 {name=Ntimer1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 450 0 0 {name=l37 lab=timer}
C {lab_pin.sym} 720 420 0 1 {name=l38 lab=timer_b}
C {lab_pin.sym} 720 480 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l40 lab=vdd}
T {1 fin, the pair of Ntimer1n} 740 395 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 450 0 0 {name=Nready_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1380 450 0 0 {name=l41 lab=timer_b}
C {lab_pin.sym} 1420 420 0 1 {name=l42 lab=ready}
C {lab_pin.sym} 1420 480 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 450 0 1 {name=l44 lab=vss}
T {2 fins: sharpen the slow edge of the timer} 1440 395 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 600 0 0 {name=Nready_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=timer_b}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=ready}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
T {2 fins, the pair of Nready_n} 40 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 600 0 0 {name=Ncharge_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 680 600 0 0 {name=l49 lab=ready}
C {lab_pin.sym} 720 570 0 1 {name=l50 lab=charge}
C {lab_pin.sym} 720 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l52 lab=vss}
T {2 fins drive Nhold and the 48 fins of Nbypass} 740 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 600 0 0 {name=Ncharge_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1380 600 0 0 {name=l53 lab=ready}
C {lab_pin.sym} 1420 570 0 1 {name=l54 lab=charge}
C {lab_pin.sym} 1420 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 600 0 1 {name=l56 lab=vdd}
T {2 fins, the pair of Ncharge_n} 1440 545 0 0 0.15 0.15 {}
C {asap7/res.sym} 0 800 0 0 {name=Rsense value=10k}
C {lab_pin.sym} 0 770 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 0 830 0 0 {name=l58 lab=drive}
T {lets Nhold set the gate of N1 during start-up, 10 ps with that gate} 20 740 0 0 0.15 0.15 {}
C {asap7/res.sym} 700 800 0 0 {name=Rout value=500}
C {lab_pin.sym} 700 770 0 0 {name=l59 lab=drive}
C {lab_pin.sym} 700 830 0 0 {name=l60 lab=vbn}
T {with C1, 0.17 ns: filters supply and load kicks, more slows the settling} 720 740 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1400 800 0 0 {name=C1 value=330f}
C {lab_pin.sym} 1400 770 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 1400 830 0 0 {name=l62 lab=vss}
T {ripple under the load kicks within that of the plain diode} 1420 740 0 0 0.15 0.15 {}
C {asap7/cap.sym} 0 1000 0 0 {name=Cref value=5f}
C {lab_pin.sym} 0 970 0 0 {name=l63 lab=iref}
C {lab_pin.sym} 0 1030 0 0 {name=l64 lab=vss}
T {sets the loop integrator, over 80 degrees of phase margin} 20 940 0 0 0.15 0.15 {}
C {asap7/res.sym} 700 1000 0 0 {name=Rtimer value=40k}
C {lab_pin.sym} 700 970 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 700 1030 0 0 {name=l66 lab=timer}
T {charge falls 0.45 to 0.8 ns after the supply} 720 940 0 0 0.15 0.15 {}
C {asap7/cap.sym} 1400 1000 0 0 {name=Ctimer value=17f}
C {lab_pin.sym} 1400 970 0 0 {name=l67 lab=timer}
C {lab_pin.sym} 1400 1030 0 0 {name=l68 lab=vss}
T {17 fF, with Rtimer about 0.7 ns} 1420 940 0 0 0.15 0.15 {}

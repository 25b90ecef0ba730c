v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference mirror for every tail and DAC, with start-up} -200 -360 0 0 0.4 0.4 {}
T {iref is 20 uA from the bench, so one nmos_lvt fin at vbn carries 5 uA} -200 -320 0 0 0.25 0.25 {}
T {Until ready rises, the filter resistor is open and a x9 copy of iref into a diode of N1's density charges vbn.} -200 -290 0 0 0.2 0.2 {}
T {Afterwards the copy is parked and N1 holds vbn alone, so the final value is that of the plain mirror.} -200 -270 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=iref}
C {opin.sym} 300 -200 0 0 {name=p2 lab=vbn}
C {iopin.sym} 300 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} 300 -120 0 0 {name=p4 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fins: unit of 5 uA a fin for every mirror} 40 -55 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 0 0 0 {name=Nfilter model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=ready}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=filter}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {8 fins in series with R1, open while the copy charges vbn} 540 -55 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=Ncopy model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=copy_s}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {same as N1, so it carries iref} 1040 -55 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 150 0 0 {name=Ncopy_en model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} -20 150 0 0 {name=l13 lab=charge}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=copy_g}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=copy_s}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
T {in the drain so the copy keeps the gate voltage of N1} 40 95 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 500 150 0 0 {name=Npcopy model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 480 150 0 0 {name=l17 lab=copy_g}
C {lab_pin.sym} 520 120 0 1 {name=l18 lab=copy_g}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 150 0 1 {name=l20 lab=vdd}
T {diode of the charge mirror} 540 95 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 150 0 0 {name=Nppark model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 150 0 0 {name=l21 lab=charge}
C {lab_pin.sym} 1020 120 0 1 {name=l22 lab=copy_g}
C {lab_pin.sym} 1020 180 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 150 0 1 {name=l24 lab=vdd}
T {parks the mirror off after start-up} 1040 95 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 300 0 0 {name=Npfast model=pmos_lvt nfin=37 l=20n}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=copy_g}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=fast}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {37:4, about 9 x iref, centres the copy over the corners} 40 245 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 300 0 0 {name=Nfast model=nmos_lvt nfin=34 l=20n}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=fast}
C {lab_pin.sym} 520 270 0 1 {name=l30 lab=fast}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
T {diode at the density of N1, so fast sits at vbn} 540 245 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 300 0 0 {name=Nconnect model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=charge}
C {lab_pin.sym} 1020 270 0 1 {name=l34 lab=vbn}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=fast}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vss}
T {lvt keeps the off leakage from vbn below 0.3% at ff 125 C} 1040 245 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 450 0 0 {name=Ntimer1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 450 0 0 {name=l37 lab=timer}
C {lab_pin.sym} 20 420 0 1 {name=l38 lab=timer_b}
C {lab_pin.sym} 20 480 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 500 450 0 0 {name=Ntimer1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 480 450 0 0 {name=l41 lab=timer}
C {lab_pin.sym} 520 420 0 1 {name=l42 lab=timer_b}
C {lab_pin.sym} 520 480 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 520 450 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 1000 450 0 0 {name=Nready_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 450 0 0 {name=l45 lab=timer_b}
C {lab_pin.sym} 1020 420 0 1 {name=l46 lab=ready}
C {lab_pin.sym} 1020 480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=l48 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=Nready_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=timer_b}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=ready}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
C {asap7/nfet.sym} 500 600 0 0 {name=Ncharge_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=ready}
C {lab_pin.sym} 520 570 0 1 {name=l54 lab=charge}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vss}
C {asap7/pfet.sym} 1000 600 0 0 {name=Ncharge_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 600 0 0 {name=l57 lab=ready}
C {lab_pin.sym} 1020 570 0 1 {name=l58 lab=charge}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
C {asap7/res.sym} 0 800 0 0 {name=R1 value=2k}
C {lab_pin.sym} 0 770 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 0 830 0 0 {name=l62 lab=filter}
T {2k with 200f filters tail kicks on vbn, as before} 20 740 0 0 0.15 0.15 {}
C {asap7/cap.sym} 300 800 0 0 {name=C1 value=200f}
C {lab_pin.sym} 300 770 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 300 830 0 0 {name=l64 lab=vss}
C {asap7/res.sym} 600 800 0 0 {name=Rtimer value=100k}
C {lab_pin.sym} 600 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 600 830 0 0 {name=l66 lab=timer}
T {timer: ready rises about 1.2 ns after the supply} 620 740 0 0 0.15 0.15 {}
C {asap7/cap.sym} 900 800 0 0 {name=Ctimer value=17f}
C {lab_pin.sym} 900 770 0 0 {name=l67 lab=timer}
C {lab_pin.sym} 900 830 0 0 {name=l68 lab=vss}
T {1 fin: the timer node sees only this inverter} 40 395 0 0 0.15 0.15 {}
T {2 fins drive Nfilter and the charge inverter} 1040 395 0 0 0.15 0.15 {}
T {2 fins drive Ncopy_en, Nppark and the 64 fins of Nconnect} 540 545 0 0 0.15 0.15 {}

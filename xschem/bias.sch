v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference mirror for every tail and DAC} -200 -260 0 0 0.4 0.4 {}
T {iref is 20 uA from the bench, so one nmos_lvt fin at vbn carries 5 uA} -200 -220 0 0 0.25 0.25 {}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=iref}
C {opin.sym} 300 -150 0 0 {name=p2 lab=vbn}
C {iopin.sym} 300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 300 -50 0 0 {name=p4 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
T {4 fins: unit of 5 uA a fin for every mirror} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
C {asap7/res.sym} 150 0 0 0 {name=R1 value=2k}
T {2k with 200f filters vdd and tail kick on vbn} 170 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 150 30 0 0 {name=l6 lab=vbn}
C {asap7/cap.sym} 250 50 0 0 {name=C1 value=200f}
C {lab_pin.sym} 250 20 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 250 80 0 0 {name=l8 lab=vss}

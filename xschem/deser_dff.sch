v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser_dff.sch  true single-phase clock flip-flop, rising edge} -200 -360 0 0 0.4 0.4 {}
T {11 devices, SLVT. Holds state on dynamic nodes at 1.5 GHz and faster} -200 -320 0 0 0.25 0.25 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -190 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p5 lab=vss}
T {input latch, open while clk is low} 0 -300 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=vdd}
T {2 fins: setup for falling d} 60 -160 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -40 0 0 {name=N2 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 -40 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 -40 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -10 0 1 {name=l8 lab=a}
C {asap7/nfet.sym} 0 120 0 0 {name=N3 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=d}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=x}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=vss}
T {precharge stage} 300 -300 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -200 0 0 {name=N4 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 320 -230 0 1 {name=l14 lab=y}
C {lab_pin.sym} 320 -200 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} 300 -40 0 0 {name=N5 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 280 -40 0 0 {name=l17 lab=x}
C {lab_pin.sym} 320 -70 0 1 {name=l18 lab=y}
C {lab_pin.sym} 320 -40 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -10 0 1 {name=l20 lab=b}
C {asap7/nfet.sym} 300 120 0 0 {name=N6 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 280 120 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 320 90 0 1 {name=l22 lab=b}
C {lab_pin.sym} 320 120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l24 lab=vss}
T {output latch} 600 -300 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 -200 0 0 {name=N7 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=y}
C {lab_pin.sym} 620 -230 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 620 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=vdd}
T {2 fins: clock to q falling} 660 -160 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 -40 0 0 {name=N8 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 -40 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 620 -70 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 620 -40 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -10 0 1 {name=l32 lab=c}
C {asap7/nfet.sym} 600 120 0 0 {name=N9 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 580 120 0 0 {name=l33 lab=y}
C {lab_pin.sym} 620 90 0 1 {name=l34 lab=c}
C {lab_pin.sym} 620 120 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l36 lab=vss}
T {output inverter} 900 -300 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 -200 0 0 {name=N10 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 880 -200 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 920 -230 0 1 {name=l38 lab=q}
C {lab_pin.sym} 920 -200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l40 lab=vdd}
C {asap7/nfet.sym} 900 -40 0 0 {name=N11 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 880 -40 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 920 -70 0 1 {name=l42 lab=q}
C {lab_pin.sym} 920 -40 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -10 0 1 {name=l44 lab=vss}

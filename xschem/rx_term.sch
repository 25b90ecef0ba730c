v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================} -400 -760 0 0 0.3 0.3 {}
T {rx_term.sch  termination, calibration switches and vcm buffer} -400 -730 0 0 0.4 0.4 {}
T {========================================================================} -400 -690 0 0 0.3 0.3 {}
T {Two 25 + 25 ohm legs per side to vcm. outp and outn are taken at the leg midpoints, so the CTLE sees half the pad swing.} -400 -650 0 0 0.25 0.25 {}
T {cal_en = 1 opens the series gates and ties outp and outn to vcm.} -400 -620 0 0 0.25 0.25 {}
T {vcm follows 5/7 of vdd when the pads float. With a transmitter attached its common mode sets vcm through the legs.} -400 -590 0 0 0.25 0.25 {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -490 0 0 {name=p2 lab=padn}
C {opin.sym} -400 -460 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -430 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=cal_en}
C {ipin.sym} -400 -370 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p8 lab=vss}
T {pads and legs} 0 -560 0 0 0.3 0.3 {}
C {asap7/cap.sym} 0 -450 0 0 {name=C1 value=150f}
C {lab_pin.sym} 0 -480 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 0 -420 0 0 {name=l2 lab=vss}
T {pad and ESD} 40 -410 0 0 0.18 0.18 {}
C {asap7/cap.sym} 150 -450 0 0 {name=C2 value=150f}
C {lab_pin.sym} 150 -480 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 150 -420 0 0 {name=l4 lab=vss}
C {asap7/res.sym} 350 -450 0 0 {name=R1 value=25}
C {lab_pin.sym} 350 -480 0 0 {name=l5 lab=padp}
C {lab_pin.sym} 350 -420 0 0 {name=l6 lab=midp}
T {25 + 25 ohm legs} 390 -410 0 0 0.18 0.18 {}
C {asap7/res.sym} 350 -300 0 0 {name=R2 value=25}
C {lab_pin.sym} 350 -330 0 0 {name=l7 lab=midp}
C {lab_pin.sym} 350 -270 0 0 {name=l8 lab=vcm}
C {asap7/res.sym} 550 -450 0 0 {name=R3 value=25}
C {lab_pin.sym} 550 -480 0 0 {name=l9 lab=padn}
C {lab_pin.sym} 550 -420 0 0 {name=l10 lab=midn}
C {asap7/res.sym} 550 -300 0 0 {name=R4 value=25}
C {lab_pin.sym} 550 -330 0 0 {name=l11 lab=midn}
C {lab_pin.sym} 550 -270 0 0 {name=l12 lab=vcm}
T {calibration switches} 900 -560 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 900 -450 0 0 {name=N1 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 920 -480 0 1 {name=l13 lab=cal_b}
C {lab_pin.sym} 880 -450 0 0 {name=l14 lab=cal_en}
C {lab_pin.sym} 920 -420 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 -450 0 1 {name=l16 lab=vdd}
T {inverter for the gates} 940 -410 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 -300 0 0 {name=N2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=cal_b}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=cal_en}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 1200 -450 0 0 {name=N3 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1220 -480 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1180 -450 0 0 {name=l22 lab=cal_b}
C {lab_pin.sym} 1220 -420 0 1 {name=l23 lab=midp}
C {lab_pin.sym} 1220 -450 0 1 {name=l24 lab=vss}
T {16 + 16 fins: 0.45 kohm into the CTLE gates} 1240 -410 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 1200 -300 0 0 {name=N4 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=cal_en}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 lab=midp}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 1500 -450 0 0 {name=N5 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1520 -480 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1480 -450 0 0 {name=l30 lab=cal_b}
C {lab_pin.sym} 1520 -420 0 1 {name=l31 lab=midn}
C {lab_pin.sym} 1520 -450 0 1 {name=l32 lab=vss}
C {asap7/pfet.sym} 1500 -300 0 0 {name=N6 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 1520 -330 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1480 -300 0 0 {name=l34 lab=cal_en}
C {lab_pin.sym} 1520 -270 0 1 {name=l35 lab=midn}
C {lab_pin.sym} 1520 -300 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 1200 -100 0 0 {name=N7 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1220 -130 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=cal_en}
C {lab_pin.sym} 1220 -70 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vss}
T {tie to vcm while cal_en = 1} 1240 -60 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 1200 50 0 0 {name=N8 model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1220 20 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1180 50 0 0 {name=l42 lab=cal_b}
C {lab_pin.sym} 1220 80 0 1 {name=l43 lab=vcm}
C {lab_pin.sym} 1220 50 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 1500 -100 0 0 {name=N9 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1520 -130 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1480 -100 0 0 {name=l46 lab=cal_en}
C {lab_pin.sym} 1520 -70 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 1520 -100 0 1 {name=l48 lab=vss}
C {asap7/pfet.sym} 1500 50 0 0 {name=N10 model=pmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 1520 20 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1480 50 0 0 {name=l50 lab=cal_b}
C {lab_pin.sym} 1520 80 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 1520 50 0 1 {name=l52 lab=vdd}
T {vcm buffer} 0 -60 0 0 0.3 0.3 {}
C {asap7/res.sym} 0 50 0 0 {name=R5 value=200k}
C {lab_pin.sym} 0 20 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l54 lab=vcm_ref}
T {vcm_ref = 5/7 vdd} 40 90 0 0 0.18 0.18 {}
C {asap7/res.sym} 0 200 0 0 {name=R6 value=500k}
C {lab_pin.sym} 0 170 0 0 {name=l55 lab=vcm_ref}
C {lab_pin.sym} 0 230 0 0 {name=l56 lab=vss}
C {asap7/cap.sym} 150 50 0 0 {name=C5 value=500f}
C {lab_pin.sym} 150 20 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 150 80 0 0 {name=l82 lab=vcm_ref}
T {500 fF x 200 kohm = 200 fF x 500 kohm holds 5/7 vdd through the supply ramp} 150 -20 0 0 0.18 0.18 {}
C {asap7/cap.sym} 150 200 0 0 {name=C3 value=200f}
C {lab_pin.sym} 150 170 0 0 {name=l57 lab=vcm_ref}
C {lab_pin.sym} 150 230 0 0 {name=l58 lab=vss}
C {asap7/nfet.sym} 300 50 0 0 {name=N11 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 320 20 0 1 {name=l59 lab=buf_x}
C {lab_pin.sym} 280 50 0 0 {name=l60 lab=vcm_ref}
C {lab_pin.sym} 320 80 0 1 {name=l61 lab=buf_tail}
C {lab_pin.sym} 320 50 0 1 {name=l62 lab=vss}
T {unity-gain OTA} 340 90 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 550 50 0 0 {name=N12 model=nmos_slvt nfin=8 l=20n}
C {lab_pin.sym} 570 20 0 1 {name=l63 lab=vcm}
C {lab_pin.sym} 530 50 0 0 {name=l64 lab=vcm}
C {lab_pin.sym} 570 80 0 1 {name=l65 lab=buf_tail}
C {lab_pin.sym} 570 50 0 1 {name=l66 lab=vss}
C {asap7/pfet.sym} 300 -150 0 0 {name=N13 model=pmos_slvt nfin=160 l=20n}
C {lab_pin.sym} 320 -180 0 1 {name=l67 lab=buf_x}
C {lab_pin.sym} 280 -150 0 0 {name=l68 lab=buf_x}
C {lab_pin.sym} 320 -120 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 320 -150 0 1 {name=l70 lab=vdd}
T {160 fins: low vdsat with vcm 0.17 V below vdd} 340 -110 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 550 -150 0 0 {name=N14 model=pmos_slvt nfin=160 l=20n}
C {lab_pin.sym} 570 -180 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 530 -150 0 0 {name=l72 lab=buf_x}
C {lab_pin.sym} 570 -120 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 570 -150 0 1 {name=l74 lab=vdd}
C {asap7/nfet.sym} 400 250 0 0 {name=N15 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 420 220 0 1 {name=l75 lab=buf_tail}
C {lab_pin.sym} 380 250 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 420 280 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l78 lab=vss}
T {40 uA} 440 290 0 0 0.18 0.18 {}
C {asap7/cap.sym} 750 50 0 0 {name=C4 value=1p}
C {lab_pin.sym} 750 20 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 750 80 0 0 {name=l80 lab=vss}
T {holds vcm against the pad common mode} 790 90 0 0 0.18 0.18 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -200 100 200 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=inp dir=in}
T {inp} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=inn dir=in}
T {inn} -95 -136 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=d1p dir=in}
T {d1p} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=d1n dir=in}
T {d1n} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d2p dir=in}
T {d2p} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=d2n dir=in}
T {d2n} -95 -16 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tap1[5:0] dir=in}
T {tap1[5:0]} -95 14 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=tap2[5:0] dir=in}
T {tap2[5:0]} -95 44 0 0 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=outp dir=out}
T {outp} 95 -36 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
T {outn} 95 24 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=in}
T {vbn} -95 74 0 0 0.2 0.2 {}
L 4 0 -220 0 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
T {vdd} 5 -195 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {vss} 5 180 0 0 0.2 0.2 {}
T {summer} -30 -230 0 0 0.25 0.25 {}
T {@name} 105 -200 0 0 0.2 0.2 {}

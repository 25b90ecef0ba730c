v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -115 100 115 {}
L 4 -120 -75 -100 -75 {}
B 5 -122.5 -77.5 -117.5 -72.5 {name=inp dir=in}
T {inp} -95 -81 0 0 0.2 0.2 {}
L 4 -120 -45 -100 -45 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=inn dir=in}
T {inn} -95 -51 0 0 0.2 0.2 {}
L 4 -120 -15 -100 -15 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=clk dir=in}
T {clk} -95 -21 0 0 0.2 0.2 {}
L 4 100 -75 120 -75 {}
B 5 117.5 -77.5 122.5 -72.5 {name=outp dir=out}
T {outp} 95 -81 0 1 0.2 0.2 {}
L 4 100 -45 120 -45 {}
B 5 117.5 -47.5 122.5 -42.5 {name=outn dir=out}
T {outn} 95 -51 0 1 0.2 0.2 {}
L 4 -120 15 -100 15 {}
B 5 -122.5 12.5 -117.5 17.5 {name=dac[7:0] dir=in}
T {dac[7:0]} -95 9 0 0 0.2 0.2 {}
L 4 -120 45 -100 45 {}
B 5 -122.5 42.5 -117.5 47.5 {name=vbn dir=in}
T {vbn} -95 39 0 0 0.2 0.2 {}
L 4 0 -135 0 -115 {}
B 5 -2.5 -137.5 2.5 -132.5 {name=vdd dir=inout}
T {vdd} 5 -110 0 0 0.2 0.2 {}
L 4 0 115 0 135 {}
B 5 -2.5 132.5 2.5 137.5 {name=vss dir=inout}
T {vss} 5 95 0 0 0.2 0.2 {}
T {strongarm} -30 -145 0 0 0.25 0.25 {}
T {@name} 105 -115 0 0 0.2 0.2 {}

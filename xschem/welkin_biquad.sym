v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {SC bandpass, f0 = f_clk/40} -60 15 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
L 4 -120 -60 -100 -60 {}
T {inp} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in}
L 4 -120 -30 -100 -30 {}
T {inn} -95 -34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
L 4 100 -40 120 -40 {}
T {outp} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outn dir=out}
L 4 100 -10 120 -10 {}
T {outn} 95 -14 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=clk dir=in}
L 4 -120 60 -100 60 {}
T {clk} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
L 4 -120 0 -100 0 {}
T {vcm} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=ibias_10u dir=in}
L 4 -120 30 -100 30 {}
T {ibias_10u} -95 26 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
L 4 0 -100 0 -80 {}
T {avdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=avss dir=inout}
L 4 0 80 0 100 {}
T {avss} 5 64 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -75 -110 75 -110 {}
L 4 75 -110 75 110 {}
L 4 75 110 -75 110 {}
L 4 -75 110 -75 -110 {}
T {@symname} -65 -135 0 0 0.25 0.25 {}
T {@name} -75 115 0 0 0.2 0.2 {}
B 5 -97.5 -92.5 -92.5 -87.5 {name=clk dir=in}
L 4 -95 -90 -75 -90 {}
T {clk} -70 -94 0 0 0.15 0.15 {}
B 5 92.5 -92.5 97.5 -87.5 {name=phi1 dir=out}
L 4 75 -90 95 -90 {}
T {phi1} 70 -94 0 1 0.15 0.15 {}
B 5 92.5 -72.5 97.5 -67.5 {name=phi1_b dir=out}
L 4 75 -70 95 -70 {}
T {phi1_b} 70 -74 0 1 0.15 0.15 {}
B 5 92.5 -52.5 97.5 -47.5 {name=phi2 dir=out}
L 4 75 -50 95 -50 {}
T {phi2} 70 -54 0 1 0.15 0.15 {}
B 5 92.5 -32.5 97.5 -27.5 {name=phi2_b dir=out}
L 4 75 -30 95 -30 {}
T {phi2_b} 70 -34 0 1 0.15 0.15 {}
B 5 92.5 -12.5 97.5 -7.5 {name=phi1d dir=out}
L 4 75 -10 95 -10 {}
T {phi1d} 70 -14 0 1 0.15 0.15 {}
B 5 92.5 7.5 97.5 12.5 {name=phi1d_b dir=out}
L 4 75 10 95 10 {}
T {phi1d_b} 70 6 0 1 0.15 0.15 {}
B 5 92.5 27.5 97.5 32.5 {name=phi2d dir=out}
L 4 75 30 95 30 {}
T {phi2d} 70 26 0 1 0.15 0.15 {}
B 5 92.5 47.5 97.5 52.5 {name=phi2d_b dir=out}
L 4 75 50 95 50 {}
T {phi2d_b} 70 46 0 1 0.15 0.15 {}
B 5 92.5 67.5 97.5 72.5 {name=avdd dir=inout}
L 4 75 70 95 70 {}
T {avdd} 70 66 0 1 0.15 0.15 {}
B 5 92.5 87.5 97.5 92.5 {name=avss dir=inout}
L 4 75 90 95 90 {}
T {avss} 70 86 0 1 0.15 0.15 {}

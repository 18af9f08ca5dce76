v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -65 -70 65 -70 {}
L 4 65 -70 65 70 {}
L 4 65 70 -65 70 {}
L 4 -65 70 -65 -70 {}
T {@symname} -55 -95 0 0 0.25 0.25 {}
T {@name} -65 75 0 0 0.2 0.2 {}
B 5 -87.5 -52.5 -82.5 -47.5 {name=ibias_10u dir=in}
L 4 -85 -50 -65 -50 {}
T {ibias_10u} -60 -54 0 0 0.15 0.15 {}
B 5 82.5 -52.5 87.5 -47.5 {name=vbn dir=out}
L 4 65 -50 85 -50 {}
T {vbn} 60 -54 0 1 0.15 0.15 {}
B 5 82.5 -32.5 87.5 -27.5 {name=vbp dir=out}
L 4 65 -30 85 -30 {}
T {vbp} 60 -34 0 1 0.15 0.15 {}
B 5 82.5 -12.5 87.5 -7.5 {name=vbcn dir=out}
L 4 65 -10 85 -10 {}
T {vbcn} 60 -14 0 1 0.15 0.15 {}
B 5 82.5 7.5 87.5 12.5 {name=vbcp dir=out}
L 4 65 10 85 10 {}
T {vbcp} 60 6 0 1 0.15 0.15 {}
B 5 82.5 27.5 87.5 32.5 {name=avdd dir=inout}
L 4 65 30 85 30 {}
T {avdd} 60 26 0 1 0.15 0.15 {}
B 5 82.5 47.5 87.5 52.5 {name=avss dir=inout}
L 4 65 50 85 50 {}
T {avss} 60 46 0 1 0.15 0.15 {}

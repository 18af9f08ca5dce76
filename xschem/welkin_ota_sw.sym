v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -75 -50 75 -50 {}
L 4 75 -50 75 50 {}
L 4 75 50 -75 50 {}
L 4 -75 50 -75 -50 {}
T {@symname} -65 -75 0 0 0.25 0.25 {}
T {@name} -75 55 0 0 0.2 0.2 {}
B 5 92.5 -32.5 97.5 -27.5 {name=a dir=inout}
L 4 75 -30 95 -30 {}
T {a} 70 -34 0 1 0.15 0.15 {}
B 5 92.5 -12.5 97.5 -7.5 {name=b dir=inout}
L 4 75 -10 95 -10 {}
T {b} 70 -14 0 1 0.15 0.15 {}
B 5 -97.5 -32.5 -92.5 -27.5 {name=ctl dir=in}
L 4 -95 -30 -75 -30 {}
T {ctl} -70 -34 0 0 0.15 0.15 {}
B 5 -97.5 -12.5 -92.5 -7.5 {name=ctl_b dir=in}
L 4 -95 -10 -75 -10 {}
T {ctl_b} -70 -14 0 0 0.15 0.15 {}
B 5 92.5 7.5 97.5 12.5 {name=avdd dir=inout}
L 4 75 10 95 10 {}
T {avdd} 70 6 0 1 0.15 0.15 {}
B 5 92.5 27.5 97.5 32.5 {name=avss dir=inout}
L 4 75 30 95 30 {}
T {avss} 70 26 0 1 0.15 0.15 {}

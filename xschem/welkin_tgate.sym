v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
T {@symname} -60 -75 0 0 0.25 0.25 {}
T {@name} -70 55 0 0 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=a dir=inout}
L 4 70 -30 90 -30 {}
T {a} 65 -34 0 1 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=b dir=inout}
L 4 70 -10 90 -10 {}
T {b} 65 -14 0 1 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ctl dir=in}
L 4 -90 -30 -70 -30 {}
T {ctl} -65 -34 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=ctl_b dir=in}
L 4 -90 -10 -70 -10 {}
T {ctl_b} -65 -14 0 0 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=avdd dir=inout}
L 4 70 10 90 10 {}
T {avdd} 65 6 0 1 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=avss dir=inout}
L 4 70 30 90 30 {}
T {avss} 65 26 0 1 0.15 0.15 {}

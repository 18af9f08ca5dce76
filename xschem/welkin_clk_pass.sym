v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -85 -40 85 -40 {}
L 4 85 -40 85 40 {}
L 4 85 40 -85 40 {}
L 4 -85 40 -85 -40 {}
T {@symname} -75 -65 0 0 0.25 0.25 {}
T {@name} -85 45 0 0 0.2 0.2 {}
B 5 -107.5 -22.5 -102.5 -17.5 {name=a dir=in}
L 4 -105 -20 -85 -20 {}
T {a} -80 -24 0 0 0.15 0.15 {}
B 5 102.5 -22.5 107.5 -17.5 {name=y dir=out}
L 4 85 -20 105 -20 {}
T {y} 80 -24 0 1 0.15 0.15 {}
B 5 102.5 -2.5 107.5 2.5 {name=avdd dir=inout}
L 4 85 0 105 0 {}
T {avdd} 80 -4 0 1 0.15 0.15 {}
B 5 102.5 17.5 107.5 22.5 {name=avss dir=inout}
L 4 85 20 105 20 {}
T {avss} 80 16 0 1 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname l1=@l1 l2=@l2"
template="name=x1 l1=1 l2=1"
}
V {}
S {}
E {}
L 4 -85 -80 85 -80 {}
L 4 85 -80 85 80 {}
L 4 85 80 -85 80 {}
L 4 -85 80 -85 -80 {}
T {@symname} -75 -105 0 0 0.25 0.25 {}
T {@name} -85 85 0 0 0.2 0.2 {}
T {l1=@l1} -75 105 0 0 0.15 0.15 {}
T {l2=@l2} -75 120 0 0 0.15 0.15 {}
B 5 -107.5 -62.5 -102.5 -57.5 {name=in dir=in}
L 4 -105 -60 -85 -60 {}
T {in} -80 -64 0 0 0.15 0.15 {}
B 5 -107.5 -42.5 -102.5 -37.5 {name=fb dir=in}
L 4 -105 -40 -85 -40 {}
T {fb} -80 -44 0 0 0.15 0.15 {}
B 5 102.5 -62.5 107.5 -57.5 {name=f dir=out}
L 4 85 -60 105 -60 {}
T {f} 80 -64 0 1 0.15 0.15 {}
B 5 102.5 -42.5 107.5 -37.5 {name=ph dir=out}
L 4 85 -40 105 -40 {}
T {ph} 80 -44 0 1 0.15 0.15 {}
B 5 102.5 -22.5 107.5 -17.5 {name=ph_b dir=out}
L 4 85 -20 105 -20 {}
T {ph_b} 80 -24 0 1 0.15 0.15 {}
B 5 102.5 -2.5 107.5 2.5 {name=phd dir=out}
L 4 85 0 105 0 {}
T {phd} 80 -4 0 1 0.15 0.15 {}
B 5 102.5 17.5 107.5 22.5 {name=phd_b dir=out}
L 4 85 20 105 20 {}
T {phd_b} 80 16 0 1 0.15 0.15 {}
B 5 102.5 37.5 107.5 42.5 {name=avdd dir=inout}
L 4 85 40 105 40 {}
T {avdd} 80 36 0 1 0.15 0.15 {}
B 5 102.5 57.5 107.5 62.5 {name=avss dir=inout}
L 4 85 60 105 60 {}
T {avss} 80 56 0 1 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.42 wp=0.84 l=0.15"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
T {@symname} -70 -65 0 0 0.25 0.25 {}
T {@name} -80 45 0 0 0.2 0.2 {}
T {wn=@wn} -70 65 0 0 0.15 0.15 {}
T {wp=@wp} -70 80 0 0 0.15 0.15 {}
T {l=@l} -70 95 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=in}
L 4 -100 -20 -80 -20 {}
T {a} -75 -24 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=y dir=out}
L 4 80 -20 100 -20 {}
T {y} 75 -24 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=avdd dir=inout}
L 4 80 0 100 0 {}
T {avdd} 75 -4 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=avss dir=inout}
L 4 80 20 100 20 {}
T {avss} 75 16 0 1 0.15 0.15 {}

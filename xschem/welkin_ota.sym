v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
T {@symname} -50 -145 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=inp dir=in}
L 4 -80 -100 -60 -100 {}
T {inp} -55 -104 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inn dir=in}
L 4 -80 -80 -60 -80 {}
T {inn} -55 -84 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=outp dir=out}
L 4 60 -100 80 -100 {}
T {outp} 55 -104 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outn dir=out}
L 4 60 -80 80 -80 {}
T {outn} 55 -84 0 1 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcm dir=in}
L 4 -80 -60 -60 -60 {}
T {vcm} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=phi1 dir=in}
L 4 -80 -40 -60 -40 {}
T {phi1} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=phi1_b dir=in}
L 4 -80 -20 -60 -20 {}
T {phi1_b} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=phi2 dir=in}
L 4 -80 0 -60 0 {}
T {phi2} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=phi2_b dir=in}
L 4 -80 20 -60 20 {}
T {phi2_b} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
L 4 -80 40 -60 40 {}
T {vbn} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=in}
L 4 -80 60 -60 60 {}
T {vbp} -55 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbcn dir=in}
L 4 -80 80 -60 80 {}
T {vbcn} -55 76 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vbcp dir=in}
L 4 -80 100 -60 100 {}
T {vbcp} -55 96 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=avdd dir=inout}
L 4 60 -60 80 -60 {}
T {avdd} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=avss dir=inout}
L 4 60 -40 80 -40 {}
T {avss} 55 -44 0 1 0.15 0.15 {}

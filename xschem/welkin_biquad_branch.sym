v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname n=@n"
template="name=x1 n=1"
}
V {}
S {}
E {}
L 4 -110 -110 110 -110 {}
L 4 110 -110 110 110 {}
L 4 110 110 -110 110 {}
L 4 -110 110 -110 -110 {}
T {@symname} -100 -135 0 0 0.25 0.25 {}
T {@name} -110 115 0 0 0.2 0.2 {}
T {n=@n} -100 135 0 0 0.15 0.15 {}
B 5 -132.5 -92.5 -127.5 -87.5 {name=src dir=in}
L 4 -130 -90 -110 -90 {}
T {src} -105 -94 0 0 0.15 0.15 {}
B 5 127.5 -92.5 132.5 -87.5 {name=s dir=inout}
L 4 110 -90 130 -90 {}
T {s} 105 -94 0 1 0.15 0.15 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=vcm dir=in}
L 4 -130 -70 -110 -70 {}
T {vcm} -105 -74 0 0 0.15 0.15 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=ls dir=in}
L 4 -130 -50 -110 -50 {}
T {ls} -105 -54 0 0 0.15 0.15 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=ls_b dir=in}
L 4 -130 -30 -110 -30 {}
T {ls_b} -105 -34 0 0 0.15 0.15 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=rs dir=in}
L 4 -130 -10 -110 -10 {}
T {rs} -105 -14 0 0 0.15 0.15 {}
B 5 -132.5 7.5 -127.5 12.5 {name=rs_b dir=in}
L 4 -130 10 -110 10 {}
T {rs_b} -105 6 0 0 0.15 0.15 {}
B 5 -132.5 27.5 -127.5 32.5 {name=ld dir=in}
L 4 -130 30 -110 30 {}
T {ld} -105 26 0 0 0.15 0.15 {}
B 5 -132.5 47.5 -127.5 52.5 {name=ld_b dir=in}
L 4 -130 50 -110 50 {}
T {ld_b} -105 46 0 0 0.15 0.15 {}
B 5 -132.5 67.5 -127.5 72.5 {name=rd dir=in}
L 4 -130 70 -110 70 {}
T {rd} -105 66 0 0 0.15 0.15 {}
B 5 -132.5 87.5 -127.5 92.5 {name=rd_b dir=in}
L 4 -130 90 -110 90 {}
T {rd_b} -105 86 0 0 0.15 0.15 {}
B 5 127.5 -72.5 132.5 -67.5 {name=avdd dir=inout}
L 4 110 -70 130 -70 {}
T {avdd} 105 -74 0 1 0.15 0.15 {}
B 5 127.5 -52.5 132.5 -47.5 {name=avss dir=inout}
L 4 110 -50 130 -50 {}
T {avss} 105 -54 0 1 0.15 0.15 {}

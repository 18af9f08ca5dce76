v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
T {@symname} -90 -185 0 0 0.25 0.25 {}
T {@name} -100 165 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=v1p dir=in}
L 4 -120 -140 -100 -140 {}
T {v1p} -95 -144 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=v1n dir=in}
L 4 -120 -120 -100 -120 {}
T {v1n} -95 -124 0 0 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=v2p dir=out}
L 4 100 -140 120 -140 {}
T {v2p} 95 -144 0 1 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=v2n dir=out}
L 4 100 -120 120 -120 {}
T {v2n} 95 -124 0 1 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vcm dir=in}
L 4 -120 -100 -100 -100 {}
T {vcm} -95 -104 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pa dir=in}
L 4 -120 -80 -100 -80 {}
T {pa} -95 -84 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pa_b dir=in}
L 4 -120 -60 -100 -60 {}
T {pa_b} -95 -64 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pb dir=in}
L 4 -120 -40 -100 -40 {}
T {pb} -95 -44 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pb_b dir=in}
L 4 -120 -20 -100 -20 {}
T {pb_b} -95 -24 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pad dir=in}
L 4 -120 0 -100 0 {}
T {pad} -95 -4 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=pad_b dir=in}
L 4 -120 20 -100 20 {}
T {pad_b} -95 16 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pbd dir=in}
L 4 -120 40 -100 40 {}
T {pbd} -95 36 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pbd_b dir=in}
L 4 -120 60 -100 60 {}
T {pbd_b} -95 56 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=in}
L 4 -120 80 -100 80 {}
T {vbn} -95 76 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vbp dir=in}
L 4 -120 100 -100 100 {}
T {vbp} -95 96 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vbcn dir=in}
L 4 -120 120 -100 120 {}
T {vbcn} -95 116 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbcp dir=in}
L 4 -120 140 -100 140 {}
T {vbcp} -95 136 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=avdd dir=inout}
L 4 100 -100 120 -100 {}
T {avdd} 95 -104 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=avss dir=inout}
L 4 100 -80 120 -80 {}
T {avss} 95 -84 0 1 0.15 0.15 {}

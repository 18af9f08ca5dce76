* Reference netlist of the netgen report cases (tests/cases/netgen_*.txt, tests/test_gates_layout.py):
* a buffer of two inverters, kit devices. The test derives each layout-side variant from it by one
* edit (a pFET W, a pin name, a net) and netgen 1.5 with the kit's setup wrote the reports.
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
.end

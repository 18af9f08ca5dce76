v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_clk_nor2: generated from netlist/welkin_clkgen.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=b}
C {lab_pin.sym} -400 30 0 1 {name=l2 sig_type=std_logic lab=b}
C {opin.sym} -400 60 0 0 {name=p3 lab=y}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=y}
C {iopin.sym} -400 90 0 0 {name=p4 lab=avdd}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=avss}
C {lab_pin.sym} -400 120 0 0 {name=l5 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 50.0 0 0 {name=P1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 50 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 50.0 0 0 {name=P2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 80 0 1 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 240 50 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 20 0 1 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 50 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250.0 0 0 {name=N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 250 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 260 250.0 0 0 {name=N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 240 250 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 280 0 1 {name=l20 sig_type=std_logic lab=avss}
C {lab_pin.sym} 280 250 0 1 {name=l21 sig_type=std_logic lab=avss}

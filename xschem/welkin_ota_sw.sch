v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_ota_sw: generated from netlist/welkin_ota.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {iopin.sym} -400 30 0 0 {name=p2 lab=b}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=b}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ctl}
C {lab_pin.sym} -400 60 0 1 {name=l3 sig_type=std_logic lab=ctl}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ctl_b}
C {lab_pin.sym} -400 90 0 1 {name=l4 sig_type=std_logic lab=ctl_b}
C {iopin.sym} -400 120 0 0 {name=p5 lab=avdd}
C {lab_pin.sym} -400 120 0 0 {name=l5 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=avss}
C {lab_pin.sym} -400 150 0 0 {name=l6 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 50.0 0 0 {name=Mp W=\{ota_dev_sw_wp\} L=\{ota_dev_sw_l\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 50 0 0 {name=l8 sig_type=std_logic lab=ctl_b}
C {lab_pin.sym} 20 20 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250.0 0 0 {name=Mn W=\{ota_dev_sw_wn\} L=\{ota_dev_sw_l\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 250 0 0 {name=l12 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 20 280 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 250 0 1 {name=l14 sig_type=std_logic lab=avss}

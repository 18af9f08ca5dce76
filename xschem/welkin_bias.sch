v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_bias: generated from netlist/welkin_bias.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias_10u}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=ibias_10u}
C {opin.sym} -400 30 0 0 {name=p2 lab=vbn}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {opin.sym} -400 60 0 0 {name=p3 lab=vbp}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {opin.sym} -400 90 0 0 {name=p4 lab=vbcn}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=vbcn}
C {opin.sym} -400 120 0 0 {name=p5 lab=vbcp}
C {lab_pin.sym} -400 120 0 0 {name=l5 sig_type=std_logic lab=vbcp}
C {iopin.sym} -400 150 0 0 {name=p6 lab=avdd}
C {lab_pin.sym} -400 150 0 0 {name=l6 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=avss}
C {lab_pin.sym} -400 180 0 0 {name=l7 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 50.0 0 0 {name=Ma2 W=\{ota_dev_wp_u\} L=\{ota_dev_lp_u\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 50 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 20 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 50.0 0 0 {name=Mb1 W=\{ota_dev_wp_u\} L=\{ota_dev_lp_u\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 80 0 1 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 50 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 20 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 50 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 50.0 0 0 {name=Mc1 W=\{ota_dev_wp_u\} L=\{ota_dev_lp_u\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 80 0 1 {name=l16 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 500 50 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 20 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 50 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 50.0 0 0 {name=Md2 W=\{ota_dev_w_bcp\} L=\{ota_dev_l_bias\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 80 0 1 {name=l20 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 760 50 0 0 {name=l21 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 800 20 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 800 50 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250.0 0 0 {name=Mref W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=\{ota_dev_m_ref\} model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=ibias_10u}
C {lab_pin.sym} -20 250 0 0 {name=l25 sig_type=std_logic lab=ibias_10u}
C {lab_pin.sym} 20 280 0 1 {name=l26 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 260 250.0 0 0 {name=Ma1 W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 250 0 0 {name=l29 sig_type=std_logic lab=ibias_10u}
C {lab_pin.sym} 280 280 0 1 {name=l30 sig_type=std_logic lab=avss}
C {lab_pin.sym} 280 250 0 1 {name=l31 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 520 250.0 0 0 {name=Mb2 W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 220 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 250 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 280 0 1 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} 540 250 0 1 {name=l35 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 780 250.0 0 0 {name=Mc2 W=\{ota_dev_w_bcn\} L=\{ota_dev_l_bias\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l36 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 760 250 0 0 {name=l37 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 800 280 0 1 {name=l38 sig_type=std_logic lab=avss}
C {lab_pin.sym} 800 250 0 1 {name=l39 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 250.0 0 0 {name=Md1 W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 220 0 1 {name=l40 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1020 250 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 280 0 1 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1060 250 0 1 {name=l43 sig_type=std_logic lab=avss}

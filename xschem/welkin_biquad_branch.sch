v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_biquad_branch: generated from netlist/welkin_biquad.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=src}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=src}
C {iopin.sym} -400 30 0 0 {name=p2 lab=s}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=s}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vcm}
C {lab_pin.sym} -400 60 0 1 {name=l3 sig_type=std_logic lab=vcm}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ls}
C {lab_pin.sym} -400 90 0 1 {name=l4 sig_type=std_logic lab=ls}
C {ipin.sym} -400 120 0 0 {name=p5 lab=ls_b}
C {lab_pin.sym} -400 120 0 1 {name=l5 sig_type=std_logic lab=ls_b}
C {ipin.sym} -400 150 0 0 {name=p6 lab=rs}
C {lab_pin.sym} -400 150 0 1 {name=l6 sig_type=std_logic lab=rs}
C {ipin.sym} -400 180 0 0 {name=p7 lab=rs_b}
C {lab_pin.sym} -400 180 0 1 {name=l7 sig_type=std_logic lab=rs_b}
C {ipin.sym} -400 210 0 0 {name=p8 lab=ld}
C {lab_pin.sym} -400 210 0 1 {name=l8 sig_type=std_logic lab=ld}
C {ipin.sym} -400 240 0 0 {name=p9 lab=ld_b}
C {lab_pin.sym} -400 240 0 1 {name=l9 sig_type=std_logic lab=ld_b}
C {ipin.sym} -400 270 0 0 {name=p10 lab=rd}
C {lab_pin.sym} -400 270 0 1 {name=l10 sig_type=std_logic lab=rd}
C {ipin.sym} -400 300 0 0 {name=p11 lab=rd_b}
C {lab_pin.sym} -400 300 0 1 {name=l11 sig_type=std_logic lab=rd_b}
C {iopin.sym} -400 330 0 0 {name=p12 lab=avdd}
C {lab_pin.sym} -400 330 0 0 {name=l12 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 360 0 0 {name=p13 lab=avss}
C {lab_pin.sym} -400 360 0 0 {name=l13 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50.0 0 0 {name=C W=\{cap_unit_w_um\} L=\{cap_unit_l_um\} MF=\{n\} model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 20 0 0 {name=l14 sig_type=std_logic lab=r}
C {lab_pin.sym} 0 80 0 0 {name=l15 sig_type=std_logic lab=l}
C {welkin_tgate.sym} 0 250.0 0 0 {name=Xs1}
C {lab_pin.sym} 90 220 0 1 {name=l16 sig_type=std_logic lab=src}
C {lab_pin.sym} 90 240 0 1 {name=l17 sig_type=std_logic lab=l}
C {lab_pin.sym} -90 220 0 0 {name=l18 sig_type=std_logic lab=ls}
C {lab_pin.sym} -90 240 0 0 {name=l19 sig_type=std_logic lab=ls_b}
C {lab_pin.sym} 90 260 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 90 280 0 1 {name=l21 sig_type=std_logic lab=avss}
C {welkin_tgate.sym} 560 250.0 0 0 {name=Xs2}
C {lab_pin.sym} 650 220 0 1 {name=l22 sig_type=std_logic lab=l}
C {lab_pin.sym} 650 240 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 470 220 0 0 {name=l24 sig_type=std_logic lab=ld}
C {lab_pin.sym} 470 240 0 0 {name=l25 sig_type=std_logic lab=ld_b}
C {lab_pin.sym} 650 260 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 650 280 0 1 {name=l27 sig_type=std_logic lab=avss}
C {welkin_tgate.sym} 1120 250.0 0 0 {name=Xs3}
C {lab_pin.sym} 1210 220 0 1 {name=l28 sig_type=std_logic lab=r}
C {lab_pin.sym} 1210 240 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1030 220 0 0 {name=l30 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1030 240 0 0 {name=l31 sig_type=std_logic lab=rs_b}
C {lab_pin.sym} 1210 260 0 1 {name=l32 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1210 280 0 1 {name=l33 sig_type=std_logic lab=avss}
C {welkin_tgate.sym} 0 410.0 0 0 {name=Xs4}
C {lab_pin.sym} 90 380 0 1 {name=l34 sig_type=std_logic lab=r}
C {lab_pin.sym} 90 400 0 1 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} -90 380 0 0 {name=l36 sig_type=std_logic lab=rd}
C {lab_pin.sym} -90 400 0 0 {name=l37 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 90 420 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 90 440 0 1 {name=l39 sig_type=std_logic lab=avss}

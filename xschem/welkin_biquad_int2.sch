v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_biquad_int2: generated from netlist/welkin_biquad.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=v1p}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=v1p}
C {ipin.sym} -400 30 0 0 {name=p2 lab=v1n}
C {lab_pin.sym} -400 30 0 1 {name=l2 sig_type=std_logic lab=v1n}
C {opin.sym} -400 60 0 0 {name=p3 lab=v2p}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=v2p}
C {opin.sym} -400 90 0 0 {name=p4 lab=v2n}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=v2n}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {lab_pin.sym} -400 120 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {ipin.sym} -400 150 0 0 {name=p6 lab=pa}
C {lab_pin.sym} -400 150 0 1 {name=l6 sig_type=std_logic lab=pa}
C {ipin.sym} -400 180 0 0 {name=p7 lab=pa_b}
C {lab_pin.sym} -400 180 0 1 {name=l7 sig_type=std_logic lab=pa_b}
C {ipin.sym} -400 210 0 0 {name=p8 lab=pb}
C {lab_pin.sym} -400 210 0 1 {name=l8 sig_type=std_logic lab=pb}
C {ipin.sym} -400 240 0 0 {name=p9 lab=pb_b}
C {lab_pin.sym} -400 240 0 1 {name=l9 sig_type=std_logic lab=pb_b}
C {ipin.sym} -400 270 0 0 {name=p10 lab=pad}
C {lab_pin.sym} -400 270 0 1 {name=l10 sig_type=std_logic lab=pad}
C {ipin.sym} -400 300 0 0 {name=p11 lab=pad_b}
C {lab_pin.sym} -400 300 0 1 {name=l11 sig_type=std_logic lab=pad_b}
C {ipin.sym} -400 330 0 0 {name=p12 lab=pbd}
C {lab_pin.sym} -400 330 0 1 {name=l12 sig_type=std_logic lab=pbd}
C {ipin.sym} -400 360 0 0 {name=p13 lab=pbd_b}
C {lab_pin.sym} -400 360 0 1 {name=l13 sig_type=std_logic lab=pbd_b}
C {ipin.sym} -400 390 0 0 {name=p14 lab=vbn}
C {lab_pin.sym} -400 390 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {ipin.sym} -400 420 0 0 {name=p15 lab=vbp}
C {lab_pin.sym} -400 420 0 1 {name=l15 sig_type=std_logic lab=vbp}
C {ipin.sym} -400 450 0 0 {name=p16 lab=vbcn}
C {lab_pin.sym} -400 450 0 1 {name=l16 sig_type=std_logic lab=vbcn}
C {ipin.sym} -400 480 0 0 {name=p17 lab=vbcp}
C {lab_pin.sym} -400 480 0 1 {name=l17 sig_type=std_logic lab=vbcp}
C {iopin.sym} -400 510 0 0 {name=p18 lab=avdd}
C {lab_pin.sym} -400 510 0 0 {name=l18 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 540 0 0 {name=p19 lab=avss}
C {lab_pin.sym} -400 540 0 0 {name=l19 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50.0 0 0 {name=Cbp W=\{cap_unit_w_um\} L=\{cap_unit_l_um\} MF=\{caps_c_b\} model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 20 0 0 {name=l20 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 0 80 0 0 {name=l21 sig_type=std_logic lab=v2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 50.0 0 0 {name=Cbn W=\{cap_unit_w_um\} L=\{cap_unit_l_um\} MF=\{caps_c_b\} model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 20 0 0 {name=l22 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 260 80 0 0 {name=l23 sig_type=std_logic lab=v2n}
C {welkin_ota.sym} 0 320.0 0 0 {name=Xota}
C {lab_pin.sym} -80 220 0 0 {name=l24 sig_type=std_logic lab=s2n}
C {lab_pin.sym} -80 240 0 0 {name=l25 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 80 220 0 1 {name=l26 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 80 240 0 1 {name=l27 sig_type=std_logic lab=v2n}
C {lab_pin.sym} -80 260 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 280 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} -80 300 0 0 {name=l30 sig_type=std_logic lab=pb_b}
C {lab_pin.sym} -80 320 0 0 {name=l31 sig_type=std_logic lab=pa}
C {lab_pin.sym} -80 340 0 0 {name=l32 sig_type=std_logic lab=pa_b}
C {lab_pin.sym} -80 360 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 380 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 400 0 0 {name=l35 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} -80 420 0 0 {name=l36 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 80 260 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 80 280 0 1 {name=l38 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 560 320.0 0 0 {name=X12p n=\{caps_c_12\}}
C {lab_pin.sym} 430 230 0 0 {name=l39 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 690 230 0 1 {name=l40 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 430 250 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 430 270 0 0 {name=l42 sig_type=std_logic lab=pad}
C {lab_pin.sym} 430 290 0 0 {name=l43 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 430 310 0 0 {name=l44 sig_type=std_logic lab=pa}
C {lab_pin.sym} 430 330 0 0 {name=l45 sig_type=std_logic lab=pa_b}
C {lab_pin.sym} 430 350 0 0 {name=l46 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 430 370 0 0 {name=l47 sig_type=std_logic lab=pbd_b}
C {lab_pin.sym} 430 390 0 0 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} 430 410 0 0 {name=l49 sig_type=std_logic lab=pb_b}
C {lab_pin.sym} 690 250 0 1 {name=l50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 690 270 0 1 {name=l51 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 1120 320.0 0 0 {name=X12n n=\{caps_c_12\}}
C {lab_pin.sym} 990 230 0 0 {name=l52 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1250 230 0 1 {name=l53 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 990 250 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 990 270 0 0 {name=l55 sig_type=std_logic lab=pad}
C {lab_pin.sym} 990 290 0 0 {name=l56 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 990 310 0 0 {name=l57 sig_type=std_logic lab=pa}
C {lab_pin.sym} 990 330 0 0 {name=l58 sig_type=std_logic lab=pa_b}
C {lab_pin.sym} 990 350 0 0 {name=l59 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 990 370 0 0 {name=l60 sig_type=std_logic lab=pbd_b}
C {lab_pin.sym} 990 390 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 990 410 0 0 {name=l62 sig_type=std_logic lab=pb_b}
C {lab_pin.sym} 1250 250 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1250 270 0 1 {name=l64 sig_type=std_logic lab=avss}

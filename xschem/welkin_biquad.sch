v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_biquad: generated from netlist/welkin_biquad.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {lab_pin.sym} -400 30 0 1 {name=l2 sig_type=std_logic lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=clk}
C {lab_pin.sym} -400 120 0 1 {name=l5 sig_type=std_logic lab=clk}
C {ipin.sym} -400 150 0 0 {name=p6 lab=vcm}
C {lab_pin.sym} -400 150 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {ipin.sym} -400 180 0 0 {name=p7 lab=ibias_10u}
C {lab_pin.sym} -400 180 0 1 {name=l7 sig_type=std_logic lab=ibias_10u}
C {iopin.sym} -400 210 0 0 {name=p8 lab=avdd}
C {lab_pin.sym} -400 210 0 0 {name=l8 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 240 0 0 {name=p9 lab=avss}
C {lab_pin.sym} -400 240 0 0 {name=l9 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50.0 0 0 {name=Cap W=\{cap_unit_w_um\} L=\{cap_unit_l_um\} MF=\{caps_c_a\} model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 20 0 0 {name=l10 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 0 80 0 0 {name=l11 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 50.0 0 0 {name=Can W=\{cap_unit_w_um\} L=\{cap_unit_l_um\} MF=\{caps_c_a\} model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 20 0 0 {name=l12 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 260 80 0 0 {name=l13 sig_type=std_logic lab=outn}
C {welkin_clkgen.sym} 0 320.0 0 0 {name=Xclk}
C {lab_pin.sym} -95 230 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 95 230 0 1 {name=l15 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 95 250 0 1 {name=l16 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 95 270 0 1 {name=l17 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 95 290 0 1 {name=l18 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 95 310 0 1 {name=l19 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 95 330 0 1 {name=l20 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} 95 350 0 1 {name=l21 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 95 370 0 1 {name=l22 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 95 390 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 95 410 0 1 {name=l24 sig_type=std_logic lab=avss}
C {welkin_bias.sym} 560 320.0 0 0 {name=Xbias}
C {lab_pin.sym} 475 270 0 0 {name=l25 sig_type=std_logic lab=ibias_10u}
C {lab_pin.sym} 645 270 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 645 290 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 645 310 0 1 {name=l28 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 645 330 0 1 {name=l29 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 645 350 0 1 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 645 370 0 1 {name=l31 sig_type=std_logic lab=avss}
C {welkin_ota.sym} 1120 320.0 0 0 {name=Xota1}
C {lab_pin.sym} 1040 220 0 0 {name=l32 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1040 240 0 0 {name=l33 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1200 220 0 1 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 240 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 260 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 280 0 0 {name=l37 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1040 300 0 0 {name=l38 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1040 320 0 0 {name=l39 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1040 340 0 0 {name=l40 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1040 360 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 380 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 400 0 0 {name=l43 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1040 420 0 0 {name=l44 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1200 260 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1200 280 0 1 {name=l46 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 0 610.0 0 0 {name=Xinp n=\{caps_c_in\}}
C {lab_pin.sym} -130 520 0 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 130 520 0 1 {name=l48 sig_type=std_logic lab=s1p}
C {lab_pin.sym} -130 540 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -130 560 0 0 {name=l50 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -130 580 0 0 {name=l51 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} -130 600 0 0 {name=l52 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -130 620 0 0 {name=l53 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} -130 640 0 0 {name=l54 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -130 660 0 0 {name=l55 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} -130 680 0 0 {name=l56 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -130 700 0 0 {name=l57 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 130 540 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 130 560 0 1 {name=l59 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 560 610.0 0 0 {name=Xinn n=\{caps_c_in\}}
C {lab_pin.sym} 430 520 0 0 {name=l60 sig_type=std_logic lab=inn}
C {lab_pin.sym} 690 520 0 1 {name=l61 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 430 540 0 0 {name=l62 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 430 560 0 0 {name=l63 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 430 580 0 0 {name=l64 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} 430 600 0 0 {name=l65 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 430 620 0 0 {name=l66 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 430 640 0 0 {name=l67 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 430 660 0 0 {name=l68 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 430 680 0 0 {name=l69 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 430 700 0 0 {name=l70 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 690 540 0 1 {name=l71 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 690 560 0 1 {name=l72 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 1120 610.0 0 0 {name=Xqp n=\{caps_c_q\}}
C {lab_pin.sym} 990 520 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1250 520 0 1 {name=l74 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 990 540 0 0 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 990 560 0 0 {name=l76 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 990 580 0 0 {name=l77 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} 990 600 0 0 {name=l78 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 990 620 0 0 {name=l79 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 990 640 0 0 {name=l80 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 990 660 0 0 {name=l81 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 990 680 0 0 {name=l82 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 990 700 0 0 {name=l83 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1250 540 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1250 560 0 1 {name=l85 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 0 890.0 0 0 {name=Xqn n=\{caps_c_q\}}
C {lab_pin.sym} -130 800 0 0 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 130 800 0 1 {name=l87 sig_type=std_logic lab=s1n}
C {lab_pin.sym} -130 820 0 0 {name=l88 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -130 840 0 0 {name=l89 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -130 860 0 0 {name=l90 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} -130 880 0 0 {name=l91 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -130 900 0 0 {name=l92 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} -130 920 0 0 {name=l93 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -130 940 0 0 {name=l94 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} -130 960 0 0 {name=l95 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -130 980 0 0 {name=l96 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 130 820 0 1 {name=l97 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 130 840 0 1 {name=l98 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 560 890.0 0 0 {name=X21p n=\{caps_c_21\}}
C {lab_pin.sym} 430 800 0 0 {name=l99 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 690 800 0 1 {name=l100 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 430 820 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 430 840 0 0 {name=l102 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 430 860 0 0 {name=l103 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} 430 880 0 0 {name=l104 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 430 900 0 0 {name=l105 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 430 920 0 0 {name=l106 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 430 940 0 0 {name=l107 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 430 960 0 0 {name=l108 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 430 980 0 0 {name=l109 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 690 820 0 1 {name=l110 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 690 840 0 1 {name=l111 sig_type=std_logic lab=avss}
C {welkin_biquad_branch.sym} 1120 890.0 0 0 {name=X21n n=\{caps_c_21\}}
C {lab_pin.sym} 990 800 0 0 {name=l112 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1250 800 0 1 {name=l113 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 990 820 0 0 {name=l114 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 990 840 0 0 {name=l115 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 990 860 0 0 {name=l116 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} 990 880 0 0 {name=l117 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 990 900 0 0 {name=l118 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 990 920 0 0 {name=l119 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 990 940 0 0 {name=l120 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 990 960 0 0 {name=l121 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 990 980 0 0 {name=l122 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1250 820 0 1 {name=l123 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1250 840 0 1 {name=l124 sig_type=std_logic lab=avss}
C {welkin_biquad_int2.sym} 0 1220.0 0 0 {name=Xint2}
C {lab_pin.sym} -120 1080 0 0 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} -120 1100 0 0 {name=l126 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 1080 0 1 {name=l127 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 120 1100 0 1 {name=l128 sig_type=std_logic lab=v2n}
C {lab_pin.sym} -120 1120 0 0 {name=l129 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 1140 0 0 {name=l130 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 1160 0 0 {name=l131 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} -120 1180 0 0 {name=l132 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -120 1200 0 0 {name=l133 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} -120 1220 0 0 {name=l134 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} -120 1240 0 0 {name=l135 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} -120 1260 0 0 {name=l136 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} -120 1280 0 0 {name=l137 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} -120 1300 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -120 1320 0 0 {name=l139 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -120 1340 0 0 {name=l140 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} -120 1360 0 0 {name=l141 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 120 1120 0 1 {name=l142 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 120 1140 0 1 {name=l143 sig_type=std_logic lab=avss}

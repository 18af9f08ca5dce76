v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_ota: generated from netlist/welkin_ota.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {lab_pin.sym} -400 30 0 1 {name=l2 sig_type=std_logic lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {lab_pin.sym} -400 120 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {ipin.sym} -400 150 0 0 {name=p6 lab=phi1}
C {lab_pin.sym} -400 150 0 1 {name=l6 sig_type=std_logic lab=phi1}
C {ipin.sym} -400 180 0 0 {name=p7 lab=phi1_b}
C {lab_pin.sym} -400 180 0 1 {name=l7 sig_type=std_logic lab=phi1_b}
C {ipin.sym} -400 210 0 0 {name=p8 lab=phi2}
C {lab_pin.sym} -400 210 0 1 {name=l8 sig_type=std_logic lab=phi2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=phi2_b}
C {lab_pin.sym} -400 240 0 1 {name=l9 sig_type=std_logic lab=phi2_b}
C {ipin.sym} -400 270 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} -400 270 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {ipin.sym} -400 300 0 0 {name=p11 lab=vbp}
C {lab_pin.sym} -400 300 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {ipin.sym} -400 330 0 0 {name=p12 lab=vbcn}
C {lab_pin.sym} -400 330 0 1 {name=l12 sig_type=std_logic lab=vbcn}
C {ipin.sym} -400 360 0 0 {name=p13 lab=vbcp}
C {lab_pin.sym} -400 360 0 1 {name=l13 sig_type=std_logic lab=vbcp}
C {iopin.sym} -400 390 0 0 {name=p14 lab=avdd}
C {lab_pin.sym} -400 390 0 0 {name=l14 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 420 0 0 {name=p15 lab=avss}
C {lab_pin.sym} -400 420 0 0 {name=l15 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 50.0 0 0 {name=Mtop1 W=\{ota_dev_wp_u\} L=\{ota_dev_lp_u\} nf=1 mult=\{ota_dev_m_top\} model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l16 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 50 0 0 {name=l17 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 20 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 50 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 50.0 0 0 {name=Mtop2 W=\{ota_dev_wp_u\} L=\{ota_dev_lp_u\} nf=1 mult=\{ota_dev_m_top\} model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 80 0 1 {name=l20 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 240 50 0 0 {name=l21 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 280 20 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 50 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 50.0 0 0 {name=Mcp1 W=\{ota_dev_w_cp\} L=\{ota_dev_l_cp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 80 0 1 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 50 0 0 {name=l25 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 540 20 0 1 {name=l26 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 540 50 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 50.0 0 0 {name=Mcp2 W=\{ota_dev_w_cp\} L=\{ota_dev_l_cp\} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 80 0 1 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 50 0 0 {name=l29 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 800 20 0 1 {name=l30 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 800 50 0 1 {name=l31 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250.0 0 0 {name=Mtail W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=\{ota_dev_m_tail\} model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 280 0 1 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 260 250.0 0 0 {name=Min1 W=\{ota_dev_w_in\} L=\{ota_dev_l_in\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l36 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 240 250 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 280 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 250 0 1 {name=l39 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 520 250.0 0 0 {name=Min2 W=\{ota_dev_w_in\} L=\{ota_dev_l_in\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 220 0 1 {name=l40 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 500 250 0 0 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 280 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 250 0 1 {name=l43 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 780 250.0 0 0 {name=Mcn1 W=\{ota_dev_w_cn\} L=\{ota_dev_l_cn\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} 760 250 0 0 {name=l45 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 800 280 0 1 {name=l46 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 800 250 0 1 {name=l47 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 250.0 0 0 {name=Mcn2 W=\{ota_dev_w_cn\} L=\{ota_dev_l_cn\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 220 0 1 {name=l48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 250 0 0 {name=l49 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1060 280 0 1 {name=l50 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 1060 250 0 1 {name=l51 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250.0 0 0 {name=Ms1 W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=\{ota_dev_m_sink\} model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l52 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 1280 250 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 280 0 1 {name=l54 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 250 0 1 {name=l55 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 250.0 0 0 {name=Ms2 W=\{ota_dev_wn_u\} L=\{ota_dev_ln_u\} nf=1 mult=\{ota_dev_m_sink\} model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 220 0 1 {name=l56 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 1540 250 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 280 0 1 {name=l58 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1580 250 0 1 {name=l59 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450.0 0 0 {name=Ccp W=\{ota_dev_cc_um\} L=\{ota_dev_cc_um\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l60 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 480 0 0 {name=l61 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 450.0 0 0 {name=Ccn W=\{ota_dev_cc_um\} L=\{ota_dev_cc_um\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 420 0 0 {name=l62 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 260 480 0 0 {name=l63 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 450.0 0 0 {name=Csp W=\{ota_dev_cs_um\} L=\{ota_dev_cs_um\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l64 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 520 480 0 0 {name=l65 sig_type=std_logic lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 450.0 0 0 {name=Csn W=\{ota_dev_cs_um\} L=\{ota_dev_cs_um\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l66 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 780 480 0 0 {name=l67 sig_type=std_logic lab=bsn}
C {welkin_ota_sw.sym} 0 650.0 0 0 {name=XS1}
C {lab_pin.sym} 95 620 0 1 {name=l68 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 95 640 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -95 620 0 0 {name=l70 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -95 640 0 0 {name=l71 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 95 660 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 95 680 0 1 {name=l73 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 560 650.0 0 0 {name=XS2}
C {lab_pin.sym} 655 620 0 1 {name=l74 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 655 640 0 1 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 465 620 0 0 {name=l76 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 465 640 0 0 {name=l77 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 655 660 0 1 {name=l78 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 655 680 0 1 {name=l79 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 1120 650.0 0 0 {name=XS3}
C {lab_pin.sym} 1215 620 0 1 {name=l80 sig_type=std_logic lab=bsp}
C {lab_pin.sym} 1215 640 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1025 620 0 0 {name=l82 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1025 640 0 0 {name=l83 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1215 660 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1215 680 0 1 {name=l85 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 0 810.0 0 0 {name=XS4}
C {lab_pin.sym} 95 780 0 1 {name=l86 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 95 800 0 1 {name=l87 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -95 780 0 0 {name=l88 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -95 800 0 0 {name=l89 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 95 820 0 1 {name=l90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 95 840 0 1 {name=l91 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 560 810.0 0 0 {name=XS5}
C {lab_pin.sym} 655 780 0 1 {name=l92 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 655 800 0 1 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 465 780 0 0 {name=l94 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 465 800 0 0 {name=l95 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 655 820 0 1 {name=l96 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 655 840 0 1 {name=l97 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 1120 810.0 0 0 {name=XS6}
C {lab_pin.sym} 1215 780 0 1 {name=l98 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 1215 800 0 1 {name=l99 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1025 780 0 0 {name=l100 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1025 800 0 0 {name=l101 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1215 820 0 1 {name=l102 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1215 840 0 1 {name=l103 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 0 970.0 0 0 {name=XS7}
C {lab_pin.sym} 95 940 0 1 {name=l104 sig_type=std_logic lab=bsn}
C {lab_pin.sym} 95 960 0 1 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} -95 940 0 0 {name=l106 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -95 960 0 0 {name=l107 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 95 980 0 1 {name=l108 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 95 1000 0 1 {name=l109 sig_type=std_logic lab=avss}
C {welkin_ota_sw.sym} 560 970.0 0 0 {name=XS8}
C {lab_pin.sym} 655 940 0 1 {name=l110 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 655 960 0 1 {name=l111 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 465 940 0 0 {name=l112 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 465 960 0 0 {name=l113 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 655 980 0 1 {name=l114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 655 1000 0 1 {name=l115 sig_type=std_logic lab=avss}

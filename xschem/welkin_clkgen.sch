v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_clkgen: generated from netlist/welkin_clkgen.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=clk}
C {opin.sym} -400 30 0 0 {name=p2 lab=phi1}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {opin.sym} -400 60 0 0 {name=p3 lab=phi1_b}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=phi1_b}
C {opin.sym} -400 90 0 0 {name=p4 lab=phi2}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=phi2}
C {opin.sym} -400 120 0 0 {name=p5 lab=phi2_b}
C {lab_pin.sym} -400 120 0 0 {name=l5 sig_type=std_logic lab=phi2_b}
C {opin.sym} -400 150 0 0 {name=p6 lab=phi1d}
C {lab_pin.sym} -400 150 0 0 {name=l6 sig_type=std_logic lab=phi1d}
C {opin.sym} -400 180 0 0 {name=p7 lab=phi1d_b}
C {lab_pin.sym} -400 180 0 0 {name=l7 sig_type=std_logic lab=phi1d_b}
C {opin.sym} -400 210 0 0 {name=p8 lab=phi2d}
C {lab_pin.sym} -400 210 0 0 {name=l8 sig_type=std_logic lab=phi2d}
C {opin.sym} -400 240 0 0 {name=p9 lab=phi2d_b}
C {lab_pin.sym} -400 240 0 0 {name=l9 sig_type=std_logic lab=phi2d_b}
C {iopin.sym} -400 270 0 0 {name=p10 lab=avdd}
C {lab_pin.sym} -400 270 0 0 {name=l10 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=avss}
C {lab_pin.sym} -400 300 0 0 {name=l11 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 0 80.0 0 0 {name=XIA}
C {lab_pin.sym} -100 60 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 60 0 1 {name=l13 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 100 80 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 100 100 0 1 {name=l15 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 560 80.0 0 0 {name=XIB}
C {lab_pin.sym} 460 60 0 0 {name=l16 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} 660 60 0 1 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 80 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 660 100 0 1 {name=l19 sig_type=std_logic lab=avss}
C {welkin_clk_side.sym} 1120 80.0 0 0 {name=XS1 l1=\{clk_l1\} l2=\{clk_l2\}}
C {lab_pin.sym} 1015 20 0 0 {name=l20 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1015 40 0 0 {name=l21 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1225 20 0 1 {name=l22 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1225 40 0 1 {name=l23 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1225 60 0 1 {name=l24 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1225 80 0 1 {name=l25 sig_type=std_logic lab=phi1d}
C {lab_pin.sym} 1225 100 0 1 {name=l26 sig_type=std_logic lab=phi1d_b}
C {lab_pin.sym} 1225 120 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1225 140 0 1 {name=l28 sig_type=std_logic lab=avss}
C {welkin_clk_side.sym} 0 300.0 0 0 {name=XS2 l1=\{clk_l1\} l2=\{clk_l2\}}
C {lab_pin.sym} -105 240 0 0 {name=l29 sig_type=std_logic lab=ck_b}
C {lab_pin.sym} -105 260 0 0 {name=l30 sig_type=std_logic lab=f1}
C {lab_pin.sym} 105 240 0 1 {name=l31 sig_type=std_logic lab=f2}
C {lab_pin.sym} 105 260 0 1 {name=l32 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 105 280 0 1 {name=l33 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 105 300 0 1 {name=l34 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 105 320 0 1 {name=l35 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 105 340 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 105 360 0 1 {name=l37 sig_type=std_logic lab=avss}
C {code_shown.sym} 0 480.0 0 0 {name=s1 only_toplevel=false value=".param clk_d1_0=0.34 clk_d1_k=0.95 clk_d2_0=0.27 clk_d2_k=0.81"}
C {code_shown.sym} 0 540.0 0 0 {name=s2 only_toplevel=false value=".param clk_l1=\{max(0.15, sqrt(max(clock_t_delay_ns - clk_d1_0, 0)/clk_d1_k))\}"}
C {code_shown.sym} 0 600.0 0 0 {name=s3 only_toplevel=false value=".param clk_l2=\{max(0.15, sqrt(max(clock_t_nonoverlap_ns - clk_d2_0, 0)/clk_d2_k))\}"}

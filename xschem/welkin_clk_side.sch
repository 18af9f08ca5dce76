v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {welkin_clk_side: generated from netlist/welkin_clkgen.spice by welkin/schematic.py; edit the SPICE, not this view} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=in}
C {ipin.sym} -400 30 0 0 {name=p2 lab=fb}
C {lab_pin.sym} -400 30 0 1 {name=l2 sig_type=std_logic lab=fb}
C {opin.sym} -400 60 0 0 {name=p3 lab=f}
C {lab_pin.sym} -400 60 0 0 {name=l3 sig_type=std_logic lab=f}
C {opin.sym} -400 90 0 0 {name=p4 lab=ph}
C {lab_pin.sym} -400 90 0 0 {name=l4 sig_type=std_logic lab=ph}
C {opin.sym} -400 120 0 0 {name=p5 lab=ph_b}
C {lab_pin.sym} -400 120 0 0 {name=l5 sig_type=std_logic lab=ph_b}
C {opin.sym} -400 150 0 0 {name=p6 lab=phd}
C {lab_pin.sym} -400 150 0 0 {name=l6 sig_type=std_logic lab=phd}
C {opin.sym} -400 180 0 0 {name=p7 lab=phd_b}
C {lab_pin.sym} -400 180 0 0 {name=l7 sig_type=std_logic lab=phd_b}
C {iopin.sym} -400 210 0 0 {name=p8 lab=avdd}
C {lab_pin.sym} -400 210 0 0 {name=l8 sig_type=std_logic lab=avdd}
C {iopin.sym} -400 240 0 0 {name=p9 lab=avss}
C {lab_pin.sym} -400 240 0 0 {name=l9 sig_type=std_logic lab=avss}
C {welkin_clk_nor2.sym} 0 40.0 0 0 {name=XNOR}
C {lab_pin.sym} -105 20 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} -105 40 0 0 {name=l11 sig_type=std_logic lab=fb}
C {lab_pin.sym} 105 20 0 1 {name=l12 sig_type=std_logic lab=n}
C {lab_pin.sym} 105 40 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 105 60 0 1 {name=l14 sig_type=std_logic lab=avss}
C {welkin_clk_pass.sym} 560 40.0 0 0 {name=XPG}
C {lab_pin.sym} 455 20 0 0 {name=l15 sig_type=std_logic lab=n}
C {lab_pin.sym} 665 20 0 1 {name=l16 sig_type=std_logic lab=np}
C {lab_pin.sym} 665 40 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 665 60 0 1 {name=l18 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 1120 40.0 0 0 {name=XI1}
C {lab_pin.sym} 1020 20 0 0 {name=l19 sig_type=std_logic lab=n}
C {lab_pin.sym} 1220 20 0 1 {name=l20 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 40 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 60 0 1 {name=l22 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 0 180.0 0 0 {name=XOB wn=2 wp=4}
C {lab_pin.sym} -100 160 0 0 {name=l23 sig_type=std_logic lab=np}
C {lab_pin.sym} 100 160 0 1 {name=l24 sig_type=std_logic lab=ph_b}
C {lab_pin.sym} 100 180 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 100 200 0 1 {name=l26 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 560 180.0 0 0 {name=XO wn=1 wp=2}
C {lab_pin.sym} 460 160 0 0 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 660 160 0 1 {name=l28 sig_type=std_logic lab=ph}
C {lab_pin.sym} 660 180 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 660 200 0 1 {name=l30 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 1120 180.0 0 0 {name=XD1A l=\{l1\}}
C {lab_pin.sym} 1020 160 0 0 {name=l31 sig_type=std_logic lab=n}
C {lab_pin.sym} 1220 160 0 1 {name=l32 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 180 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 200 0 1 {name=l34 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 0 320.0 0 0 {name=XD1B l=\{l1\}}
C {lab_pin.sym} -100 300 0 0 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 100 300 0 1 {name=l36 sig_type=std_logic lab=d}
C {lab_pin.sym} 100 320 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 100 340 0 1 {name=l38 sig_type=std_logic lab=avss}
C {welkin_clk_pass.sym} 560 320.0 0 0 {name=XPGD}
C {lab_pin.sym} 455 300 0 0 {name=l39 sig_type=std_logic lab=d}
C {lab_pin.sym} 665 300 0 1 {name=l40 sig_type=std_logic lab=dp}
C {lab_pin.sym} 665 320 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 665 340 0 1 {name=l42 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 1120 320.0 0 0 {name=XI2}
C {lab_pin.sym} 1020 300 0 0 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=e}
C {lab_pin.sym} 1220 320 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 340 0 1 {name=l46 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 0 460.0 0 0 {name=XODB wn=2 wp=4}
C {lab_pin.sym} -100 440 0 0 {name=l47 sig_type=std_logic lab=dp}
C {lab_pin.sym} 100 440 0 1 {name=l48 sig_type=std_logic lab=phd_b}
C {lab_pin.sym} 100 460 0 1 {name=l49 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 100 480 0 1 {name=l50 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 560 460.0 0 0 {name=XOD wn=1 wp=2}
C {lab_pin.sym} 460 440 0 0 {name=l51 sig_type=std_logic lab=e}
C {lab_pin.sym} 660 440 0 1 {name=l52 sig_type=std_logic lab=phd}
C {lab_pin.sym} 660 460 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 660 480 0 1 {name=l54 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 1120 460.0 0 0 {name=XD2A l=\{l2\}}
C {lab_pin.sym} 1020 440 0 0 {name=l55 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 440 0 1 {name=l56 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 460 0 1 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 480 0 1 {name=l58 sig_type=std_logic lab=avss}
C {welkin_clk_inv.sym} 0 600.0 0 0 {name=XD2B l=\{l2\}}
C {lab_pin.sym} -100 580 0 0 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 100 580 0 1 {name=l60 sig_type=std_logic lab=f}
C {lab_pin.sym} 100 600 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 100 620 0 1 {name=l62 sig_type=std_logic lab=avss}

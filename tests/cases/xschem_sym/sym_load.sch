v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loads xschem/welkin_biquad.sym headless (tests/test_pins.py); pins wired to ports so none is undriven.} -120 -160 0 0 0.2 0.2 {}
C {welkin_biquad.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=a_inp}
C {ipin.sym} -120 -30 0 0 {name=p2 lab=a_inn}
C {opin.sym} 120 -40 0 0 {name=p3 lab=a_outp}
C {opin.sym} 120 -10 0 0 {name=p4 lab=a_outn}
C {ipin.sym} -120 60 0 0 {name=p5 lab=a_clk}
C {ipin.sym} -120 0 0 0 {name=p6 lab=a_vcm}
C {ipin.sym} -120 30 0 0 {name=p7 lab=a_ibias_10u}
C {iopin.sym} 0 -100 0 0 {name=p8 lab=a_avdd}
C {iopin.sym} 0 100 0 0 {name=p9 lab=a_avss}

* Corner identification: diode-connected W=5/L=0.5 nfet at Vgs = 0.9 V and pfet at Vsg = 1.2 V, so corners are labelled
* by what the models do (the kit's fs/sf header comments are reversed against them).
*@CONDITIONS
XMN dn dn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
XMP dp dp vdd_n vdd_n sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1
VN dn 0 0.9
VDD vdd_n 0 1.8
VP dp 0 0.6
.control
op
let idn = -i(VN)
let idp = i(VP)
echo RESULT id_n $&idn
echo RESULT id_p $&idp
.endc
.end

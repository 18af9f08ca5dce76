* model_lib_check: one of each kit device the blocks use (welkin.kit.DEVICES), small enough for
* mismatch to show, so the simulation library (welkin.kit.sim_model_lib) can be held equal to the
* kit's whole library: nfet and pfet drain currents at one bias, the MiM capacitance from its AC
* current at 1 MHz.
*@CONDITIONS
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMP dp gp vdd_n vdd_n sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
VN dn 0 0.9
VGN gn 0 0.7
VDD vdd_n 0 1.8
VP dp 0 0.9
VGP gp 0 1.1
VC c1 0 dc 0 ac 1
.control
* Each figure is printed from its own analysis' plot (a vector lives in the plot it was made in),
* with no value set before: a failed analysis prints no number (welkin/ngspice.py).
op
let idn = -i(VN)
let idp = i(VP)
echo RESULT id_n $&idn
echo RESULT id_p $&idp
setplot new
ac lin 1 1meg 1meg
let cmim = abs(imag(i(VC)))/(2*pi*1e6)
echo RESULT c_mim $&cmim
.endc
.end

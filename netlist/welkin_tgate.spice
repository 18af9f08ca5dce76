* welkin_tgate: CMOS transmission gate, on when ctl=avdd (ctl_b=avss).
* Sizes come from the design file (switch_nmos_w_um, switch_pmos_w_um, switch_l_um) via welkin_params.spice.
.subckt welkin_tgate a b ctl ctl_b avdd avss
XMN a ctl b avss sky130_fd_pr__nfet_01v8 W={switch_nmos_w_um} L={switch_l_um} nf=1 mult=1
XMP a ctl_b b avdd sky130_fd_pr__pfet_01v8 W={switch_pmos_w_um} L={switch_l_um} nf=1 mult=1
.ends welkin_tgate

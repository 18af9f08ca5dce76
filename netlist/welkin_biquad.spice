* welkin_biquad: the block. Fully differential SC bandpass biquad, LDI two-integrator loop
* (docs/hand_analysis.md): clock generator, bias, two OTAs, stray-insensitive 4-switch branches.
* Caps: cap_mim_m3_1 of cap_unit_w_um x cap_unit_l_um, m = the design file's unit count; mult = the
* same count, which the kit model divides its mismatch by (the sum of n units, as the layout draws them).
* MiM pin 1 (top plate) faces the OTA summing node / the right-plate switches, pin 2 (bottom plate,
* met3, larger stray) is driven: branch left plate, integrating cap's OTA-output side.
* Needs build/netlist/welkin_params.spice (.param caps_*, cap_unit_*, switch_*, ota_dev_*) and the
* cells welkin_clkgen, welkin_ota, welkin_bias, welkin_tgate.

* one resistor block: left plate src<->vcm on the delayed phases (ls, ld), right plate vcm<->s
* on the undelayed ones (rs, rd); n unit caps
.subckt welkin_biquad_branch src s vcm ls ls_b rs rs_b ld ld_b rd rd_b avdd avss n=1
Xs1 src l ls ls_b avdd avss welkin_tgate
Xs2 l vcm ld ld_b avdd avss welkin_tgate
Xs3 r vcm rs rs_b avdd avss welkin_tgate
Xs4 r s rd rd_b avdd avss welkin_tgate
XC r l sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} mult={n} m={n}
.ends welkin_biquad_branch

* integrator 2 with its input branch c_12 from v1: samples on pa (pad), dumps on pb (pbd).
* The top passes pa = phi2, pb = phi1 (the planted phase-swap fault exchanges them here only).
.subckt welkin_biquad_int2 v1p v1n v2p v2n vcm pa pa_b pb pb_b pad pad_b pbd pbd_b vbn vbp vbcn vbcp avdd avss
Xota s2n s2p v2p v2n vcm pb pb_b pa pa_b vbn vbp vbcn vbcp avdd avss welkin_ota
XCbp s2p v2p sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} mult={caps_c_b} m={caps_c_b}
XCbn s2n v2n sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} mult={caps_c_b} m={caps_c_b}
* c_12 non-inverting (v2 integrates +v1)
X12p v1p s2p vcm pad pad_b pa pa_b pbd pbd_b pb pb_b avdd avss welkin_biquad_branch n={caps_c_12}
X12n v1n s2n vcm pad pad_b pa pa_b pbd pbd_b pb pb_b avdd avss welkin_biquad_branch n={caps_c_12}
.ends welkin_biquad_int2

.subckt welkin_biquad inp inn outp outn clk vcm ibias_10u avdd avss
Xclk clk phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b avdd avss welkin_clkgen
Xbias ibias_10u vbn vbp vbcn vbcp avdd avss welkin_bias
* integrator 1: OTA1 (outp rises with its inp pin), summing node s1p carries c_a to outp
Xota1 s1n s1p outp outn vcm phi1 phi1_b phi2 phi2_b vbn vbp vbcn vbcp avdd avss welkin_ota
XCap s1p outp sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} mult={caps_c_a} m={caps_c_a}
XCan s1n outn sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} mult={caps_c_a} m={caps_c_a}
* branches into s1: sample on phi1 (phi1d left), dump on phi2 (phi2d left)
* c_in non-inverting: positive gain at f0
Xinp inp s1p vcm phi1d phi1d_b phi1 phi1_b phi2d phi2d_b phi2 phi2_b avdd avss welkin_biquad_branch n={caps_c_in}
Xinn inn s1n vcm phi1d phi1d_b phi1 phi1_b phi2d phi2d_b phi2 phi2_b avdd avss welkin_biquad_branch n={caps_c_in}
* c_q from v1, cross-wired: damping
Xqp outn s1p vcm phi1d phi1d_b phi1 phi1_b phi2d phi2d_b phi2 phi2_b avdd avss welkin_biquad_branch n={caps_c_q}
Xqn outp s1n vcm phi1d phi1d_b phi1 phi1_b phi2d phi2d_b phi2 phi2_b avdd avss welkin_biquad_branch n={caps_c_q}
* c_21 from v2, cross-wired: the loop closes negatively
X21p v2n s1p vcm phi1d phi1d_b phi1 phi1_b phi2d phi2d_b phi2 phi2_b avdd avss welkin_biquad_branch n={caps_c_21}
X21n v2p s1n vcm phi1d phi1d_b phi1 phi1_b phi2d phi2d_b phi2 phi2_b avdd avss welkin_biquad_branch n={caps_c_21}
* integrator 2: c_12 samples v1 on phi2, dumps on phi1 (delay-free on v1)
Xint2 outp outn v2p v2n vcm phi2 phi2_b phi1 phi1_b phi2d phi2d_b phi1d phi1d_b vbn vbp vbcn vbcp avdd avss welkin_biquad_int2
.ends welkin_biquad

* noise_static: the static case of the noise injection check.
* Integrator 1 of the block frozen in its integrate phase (phi2): transistor welkin_ota, c_a from
* each summing node to its output, the branch caps c_in, c_q, c_21 from the summing node to vcm
* (their switches held closed, as fixed connections), c_12 loading each output (it samples v1 on
* phi2). vn_src sits in series with the OTA's inn pin (on s1p): .noise referred to it gives the OTA's
* equivalent differential input noise, and in .tran it carries trnoise (ngspice has no device
* noise in .tran, so the transient sees only the injected source).
* Also .noise of one held welkin_tgate charging a branch cap (c_in, c_q, c_21, c_12 units): the sampled
* kT/C variance the biquad's trnoise sources are sized from.
* DC bias: ideal bench-only L across c_a (noiseless, an open above a few Hz), and the ideal CM
* detector on the SC-CMFB node as in bench/ota_noise.spice.
.param do_tran=0 tn_na=0 tn_nt=10n tn_alpha=0 tn_amp=0 tstop=50u tmax=2n
.param f_lo=1k f_hi=1g
*@CONDITIONS
Vdd avdd 0 {vdd}
Vddb avdd_b 0 {vdd}
Vss avss 0 0
Vcm vcm 0 {vdd/2}
Iref avdd_b ibias 10u
Xb ibias vbn vbp vbcn vbcp avdd_b avss welkin_bias
* phi2 on (integrate phase of int1)
Vp1 phi1 0 0
Vp1b phi1_b 0 {vdd}
Vp2 phi2 0 {vdd}
Vp2b phi2_b 0 0
Xota s1n a1 outp outn vcm phi1 phi1_b phi2 phi2_b vbn vbp vbcn vbcp avdd avss welkin_ota
vn_src a1 s1p dc 0 ac 1 trnoise({tn_na} {tn_nt} {tn_alpha} {tn_amp})
B_ideal_cmdc cmdc_ideal 0 V=0.5*(v(outp)+v(outn))-v(vcm)+v(vbp)
R_ideal_cmdc cmdc_ideal xota.cmfb 1e6 noisy=0
* integrating caps and the DC path across them (outp rises with the OTA's inp pin, which takes s1n)
XCap s1p outp sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_a}
XCan s1n outn sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_a}
L_ideal_p s1p outp 1e9
L_ideal_n s1n outn 1e9
* branch caps, top plate on the summing node, bottom plate at vcm (phi2d / phi2 held)
XCinp s1p vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_in}
XCqp s1p vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_q}
XC21p s1p vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_21}
XCinn s1n vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_in}
XCqn s1n vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_q}
XC21n s1n vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_21}
* c_12 samples v1 during phi2: the output load
XC12p vcm outp sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_12}
XC12n vcm outn sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_12}
* kT/C: a held switch from vcm charging a branch cap (top plate, as the right-plate switch does)
Xk1 vcm k1 avdd avss avdd avss welkin_tgate
XCk1 k1 vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_in}
Xk21 vcm k21 avdd avss avdd avss welkin_tgate
XCk21 k21 vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_21}
Xkq vcm kq avdd avss avdd avss welkin_tgate
XCkq kq vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_q}
Xk12 vcm k12 avdd avss avdd avss welkin_tgate
XCk12 k12 vcm sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={caps_c_12}
.csparam do_tran={do_tran} f_lo={f_lo} f_hi={f_hi} tstop={tstop} tmax={tmax}
.options sparse
.control
set wr_singlescale
* .noise is not supported with KLU (the .spiceinit default); sparse set above
if $&do_tran < 0.5
  noise v(outp,outn) vn_src dec 20 $&f_lo 1e9
  setplot noise1
  wrdata noise_ota.txt onoise_spectrum inoise_spectrum
* each kT/C from its own run's integrated-noise plot (the current plot after a noise run); an
* empty plot is made current first, so a run that fails leaves no onoise_total to read and its
* result prints no number (welkin/ngspice.py)
  setplot new
  noise v(k1) vn_src dec 10 1e3 1e12
  let kt_c_in = onoise_total
  echo RESULT kt_vrms_c_in $&kt_c_in
  setplot new
  noise v(k21) vn_src dec 10 1e3 1e12
  let kt_c_21 = onoise_total
  echo RESULT kt_vrms_c_21 $&kt_c_21
  setplot new
  noise v(k12) vn_src dec 10 1e3 1e12
  let kt_c_12 = onoise_total
  echo RESULT kt_vrms_c_12 $&kt_c_12
  setplot new
  noise v(kq) vn_src dec 10 1e3 1e12
  let kt_c_q = onoise_total
  echo RESULT kt_vrms_c_q $&kt_c_q
else
  tran $&tmax $&tstop 0 $&tmax
  let vout = v(outp) - v(outn)
  let vn = v(a1) - v(s1p)
  wrdata wave.txt vout vn
end
echo RESULT static_done 1
.endc
.end

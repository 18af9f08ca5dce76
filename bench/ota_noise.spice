* ota_noise: input-referred differential noise density by .noise, open loop (DC bias by ideal large-L
* feedback and large-C input coupling, bench only); reported at f0_hz and at 1 MHz.
*@CONDITIONS
* Common to the OTA benches: supplies, bias cell fed by the
* 10 uA reference, one OTA. The OTA and bias cells draw from separate (equal) supplies so the
* supply-current bench can split them. Phases are static here; benches that clock redefine them.
Vdd avdd 0 {vdd}
Vddb avdd_b 0 {vdd}
Vss avss 0 0
Vcm vcm 0 {vdd/2}
Iref avdd_b ibias 10u
Xb ibias vbn vbp vbcn vbcp avdd_b avss welkin_bias
Xota inp inn outp outn vcm phi1 phi1_b phi2 phi2_b vbn vbp vbcn vbcp avdd avss welkin_ota
* Static phases for small-signal benches: phi2 on, so each refresh cap sits across its sense cap.
* The SC-CMFB node has no DC path; an ideal bench-only CM detector drives it through 1 Mohm with
* the DC value the switched caps hold in operation (vbp + output CM - vcm); it sees only CM.
Vp1 phi1 0 0
Vp1b phi1_b 0 {vdd}
Vp2 phi2 0 {vdd}
Vp2b phi2_b 0 0
B_ideal_cmdc cmdc_ideal 0 V=0.5*(v(outp)+v(outn))-v(vcm)+v(vbp)
R_ideal_cmdc cmdc_ideal xota.cmfb 1e6 noisy=0
Vid vid 0 dc 0 ac 1
Vcmi vcmi 0 {vdd/2}
E_ideal_sp sp vcmi vid 0 0.5
E_ideal_sn sn vcmi vid 0 -0.5
C_ideal_p sp inp 1
C_ideal_n sn inn 1
L_ideal_p outn inp 1e9
L_ideal_n outp inn 1e9
C_ideal_lp outp 0 {ota_c_load_f}
C_ideal_ln outn 0 {ota_c_load_f}
.csparam fz={f0_hz}
.options sparse
.control
* .noise is not supported with KLU (the .spiceinit default); sparse set above
noise v(outp,outn) vid lin 1 $&fz $&fz
let a = inoise_spectrum
echo RESULT noise_in_f0_v_rthz $&a
* an empty plot first, so a failed second run leaves the first one's density unread: its result
* prints no number (welkin/ngspice.py)
setplot new
noise v(outp,outn) vid lin 1 1e6 1e6
let b = inoise_spectrum
echo RESULT noise_in_1meg_v_rthz $&b
.endc
.end

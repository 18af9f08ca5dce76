* ota_swing: differential output swing. Unity differential gain (inverting
* per output) by ideal resistors (bench only), DC sweep of the
* differential input; the swing ends where the small-signal closed-loop gain |d vod / d vid| falls
* below 0.99 (open-loop gain below ~46 dB). Reported single-ended: half the differential end points.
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
Vid vid 0 0
E_ideal_sp sp vcm vid 0 0.5
E_ideal_sn sn vcm vid 0 -0.5
R_ideal_ip sp inp 10meg
R_ideal_in sn inn 10meg
R_ideal_fp outn inp 10meg
R_ideal_fn outp inn 10meg
C_ideal_lp outp 0 {ota_c_load_f}
C_ideal_ln outn 0 {ota_c_load_f}
.control
dc vid -1.6 1.6 0.005
let vod = v(outp) - v(outn)
let g = deriv(vod)
* no value is set before a meas: a failed one prints no number (welkin/ngspice.py)
* outn feeds back to inp, so vod = +vid in band; the sweep rises through the band
meas dc lo find vod when g=0.99 rise=1
meas dc hi find vod when g=0.99 fall=last
* swing_p/swing_n, not sp/sn: those are nodes of this deck, and a failed let would print the node
let swing_p = hi / 2
let swing_n = -lo / 2
echo RESULT swing_pos_v $&swing_p
echo RESULT swing_neg_v $&swing_n
.endc
.end

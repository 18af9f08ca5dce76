* ota_open: open-loop differential gain, GB and open-loop phase with the load c_load_f.
* DC bias by an ideal large-L feedback (out -> opposite input) and large-C AC input coupling (bench only).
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
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac 0.5 180
C_ideal_p sp inp 1
C_ideal_n sn inn 1
L_ideal_p outn inp 1e9
L_ideal_n outp inn 1e9
C_ideal_lp outp 0 {ota_c_load_f}
C_ideal_ln outn 0 {ota_c_load_f}
.control
op
echo RESULT op_outp $&v(outp)
echo RESULT op_vbn $&v(vbn)
echo RESULT op_vbp $&v(vbp)
echo RESULT op_vbcn $&v(vbcn)
echo RESULT op_vbcp $&v(vbcp)
echo RESULT op_tail $&v(xota.tail)
echo RESULT op_fold $&v(xota.foldp)
echo RESULT op_src $&v(xota.srcp)
echo RESULT op_cmfb $&v(xota.cmfb)
* an empty plot first, so a failed ac leaves nothing of the op plot to read; no value is set
* before a meas: a failed one prints no number (welkin/ngspice.py)
setplot new
ac dec 20 1 1e10
let vd = v(outp) - v(outn)
let gdb = db(vd)
let ph = 180/pi*cph(vd)
meas ac a0 find gdb at=10
* cross=1 on every when: without rise/fall/cross, ngspice 45 reads 0 (not a failure) when the
* vector is missing (welkin/ngspice.py)
meas ac gb when gdb=0 cross=1
meas ac phgb find ph when gdb=0 cross=1
let pm = 180 + phgb
echo RESULT dc_gain_db $&a0
echo RESULT gbw_hz $&gb
echo RESULT ol_pm_deg $&pm
.endc
.end

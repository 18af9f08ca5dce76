* ota_loop: loop gain of the OTA in the closed capacitive (SC integrate-phase) configuration by
* Middlebrook double injection at the outputs, differentially (Tian-style probe, loop not opened):
* run 1 voltage injection -> Tv, run 2 current injection -> Ti, T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Ideal feedback network (bench only): Cf = c_a units, summing-node cap so that beta = ota_beta,
* extra output load so the total output load is ota_c_load_f; 1 Tohm across Cf sets the DC.
*@CONDITIONS
.param cf={caps_c_a*cap_unit_c_f}
.param cs={cf*(1-ota_beta)/ota_beta}
.param cx={max(ota_c_load_f-(1-ota_beta)*cf, 0)}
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
Vip bp outp dc 0 ac 0.5
Vin bn outn dc 0 ac 0.5 180
Iip 0 outp dc 0 ac 0
Iin 0 outn dc 0 ac 0 180
C_ideal_fp bp inn {cf}
C_ideal_fn bn inp {cf}
R_ideal_fp bp inn 1e12
R_ideal_fn bn inp 1e12
C_ideal_sp inp vcm {cs}
C_ideal_sn inn vcm {cs}
C_ideal_xp outp 0 {cx}
C_ideal_xn outn 0 {cx}
.control
op
* an empty plot is made current before each ac, so a failed run leaves nothing of an earlier
* plot to read: its figures print no number (welkin/ngspice.py), as does a failed meas (no value
* is set before one)
setplot new
ac dec 20 10 1e9
let tv = -(v(outp) - v(outn)) / (v(bp) - v(bn))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
setplot new
ac dec 20 10 1e9
let ixd = -(i(vip) - i(vin))
let ti = 1 / ixd - 1
let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac t0 find tdb at=10
* cross=1 on every when: without rise/fall/cross, ngspice 45 reads 0 (not a failure) when the
* vector is missing (welkin/ngspice.py)
meas ac ugf when tdb=0 cross=1
meas ac phu find tph when tdb=0 cross=1
let pm = 180 + phu
echo RESULT loop_dc_db $&t0
echo RESULT loop_ugf_hz $&ugf
echo RESULT loop_pm_deg $&pm
.endc
.end

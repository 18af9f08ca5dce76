* ota_supply: quiescent supply current of one OTA (avdd) and of the bias cell (avdd_b plus the
* 10 uA reference it is fed from avdd), static phases, outputs at their CM by the CMFB.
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
R_ideal_p inp vcm 1
R_ideal_n inn vcm 1
.control
op
let iota = -i(vdd)
* i_bias, not ibias: that is a node of this deck, and a failed let would print the node
let i_bias = -i(vddb)
echo RESULT i_ota_a $&iota
echo RESULT i_bias_a $&i_bias
.endc
.end

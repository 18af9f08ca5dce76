* welkin_bias: from the 10 uA reference pushed into ibias_10u, the OTA biases vbn, vbp (sources)
* and the wide-swing cascode biases vbcn, vbcp. Every branch is one 5 uA unit (30 uA with the
* reference). Multiplicity: m= multiplies, mult= only scales the mismatch.
* vbn is a separate branch so clock kickback on vbn does not reach the reference pin.
.subckt welkin_bias ibias_10u vbn vbp vbcn vbcp avdd avss
XMref ibias_10u ibias_10u avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1 mult={ota_dev_m_ref} m={ota_dev_m_ref}
* vbp: pMOS unit diode fed by one nMOS unit mirrored from the reference
XMa1 vbp ibias_10u avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1
XMa2 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 W={ota_dev_wp_u} L={ota_dev_lp_u} nf=1
* vbn: nMOS unit diode fed by a pMOS unit (same density as the OTA tail and sinks)
XMb1 vbn vbp avdd avdd sky130_fd_pr__pfet_01v8 W={ota_dev_wp_u} L={ota_dev_lp_u} nf=1
XMb2 vbn vbn avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1
* vbcn: narrow long nMOS diode so vbcn = Vgs(cascode) + margin over the sinks
XMc1 vbcn vbp avdd avdd sky130_fd_pr__pfet_01v8 W={ota_dev_wp_u} L={ota_dev_lp_u} nf=1
XMc2 vbcn vbcn avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_w_bcn} L={ota_dev_l_bias} nf=1
* vbcp: narrow long pMOS diode so avdd - vbcp = |Vgs(cascode)| + margin under the top sources
XMd1 vbcp vbn avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1
XMd2 vbcp vbcp avdd avdd sky130_fd_pr__pfet_01v8 W={ota_dev_w_bcp} L={ota_dev_l_bias} nf=1
.ends welkin_bias

* welkin_ota: fully differential folded-cascode OTA, nMOS input pair, pMOS folding cascodes,
* switched-capacitor common-mode feedback on the top pMOS sources. The nMOS tail and output sinks
* (long, mirrored from vbn) fix the input-pair and output-branch currents; the CMFB makes the top
* sources supply exactly their sum, so no top-mirror error lands on the small output branch. Sizes: design/welkin_ota_sizes.yaml
* (.param ota_dev_*), written by welkin.ota.sizing from gm/Id tables.

* Transmission gate used only inside the OTA's SC-CMFB (the filter's switches are welkin_tgate).
.subckt welkin_ota_sw a b ctl ctl_b avdd avss
XMn a ctl b avss sky130_fd_pr__nfet_01v8 W={ota_dev_sw_wn} L={ota_dev_sw_l} nf=1
XMp a ctl_b b avdd sky130_fd_pr__pfet_01v8 W={ota_dev_sw_wp} L={ota_dev_sw_l} nf=1
.ends welkin_ota_sw

.subckt welkin_ota inp inn outp outn vcm phi1 phi1_b phi2 phi2_b vbn vbp vbcn vbcp avdd avss
* input pair: inp pulls current from the fold node of outn, so outp rises with inp
XMtail tail vbn avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1 mult={ota_dev_m_tail} m={ota_dev_m_tail}
XMin1 foldn inp tail avss sky130_fd_pr__nfet_01v8 W={ota_dev_w_in} L={ota_dev_l_in} nf=1
XMin2 foldp inn tail avss sky130_fd_pr__nfet_01v8 W={ota_dev_w_in} L={ota_dev_l_in} nf=1
* top sources carry the input-pair current plus the output-branch current; gate = CMFB node,
* which sits near vbp when the output CM is at vcm
XMtop1 foldn cmfb avdd avdd sky130_fd_pr__pfet_01v8 W={ota_dev_wp_u} L={ota_dev_lp_u} nf=1 mult={ota_dev_m_top} m={ota_dev_m_top}
XMtop2 foldp cmfb avdd avdd sky130_fd_pr__pfet_01v8 W={ota_dev_wp_u} L={ota_dev_lp_u} nf=1 mult={ota_dev_m_top} m={ota_dev_m_top}
XMcp1 outn vbcp foldn avdd sky130_fd_pr__pfet_01v8 W={ota_dev_w_cp} L={ota_dev_l_cp} nf=1
XMcp2 outp vbcp foldp avdd sky130_fd_pr__pfet_01v8 W={ota_dev_w_cp} L={ota_dev_l_cp} nf=1
XMcn1 outn vbcn srcn avss sky130_fd_pr__nfet_01v8 W={ota_dev_w_cn} L={ota_dev_l_cn} nf=1
XMcn2 outp vbcn srcp avss sky130_fd_pr__nfet_01v8 W={ota_dev_w_cn} L={ota_dev_l_cn} nf=1
* output sinks: set the output-branch current (and so the slew current of a falling output)
XMs1 srcn vbn avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1 mult={ota_dev_m_sink} m={ota_dev_m_sink}
XMs2 srcp vbn avss avss sky130_fd_pr__nfet_01v8 W={ota_dev_wn_u} L={ota_dev_ln_u} nf=1 mult={ota_dev_m_sink} m={ota_dev_m_sink}
* SC-CMFB: sense caps hold (vbp - vcm); refresh caps recharge to it on phi1 and share on phi2.
* MiM bottom plate (pin 2, met3, larger parasitic) faces the driven outputs / vcm side.
XCcp cmfb outp sky130_fd_pr__cap_mim_m3_1 W={ota_dev_cc_um} L={ota_dev_cc_um}
XCcn cmfb outn sky130_fd_pr__cap_mim_m3_1 W={ota_dev_cc_um} L={ota_dev_cc_um}
XCsp tsp bsp sky130_fd_pr__cap_mim_m3_1 W={ota_dev_cs_um} L={ota_dev_cs_um}
XCsn tsn bsn sky130_fd_pr__cap_mim_m3_1 W={ota_dev_cs_um} L={ota_dev_cs_um}
XS1 bsp vcm phi1 phi1_b avdd avss welkin_ota_sw
XS2 tsp vbp phi1 phi1_b avdd avss welkin_ota_sw
XS3 bsp outp phi2 phi2_b avdd avss welkin_ota_sw
XS4 tsp cmfb phi2 phi2_b avdd avss welkin_ota_sw
XS5 bsn vcm phi1 phi1_b avdd avss welkin_ota_sw
XS6 tsn vbp phi1 phi1_b avdd avss welkin_ota_sw
XS7 bsn outn phi2 phi2_b avdd avss welkin_ota_sw
XS8 tsn cmfb phi2 phi2_b avdd avss welkin_ota_sw
.ends welkin_ota

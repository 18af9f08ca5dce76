* ota_cmfb: common-mode feedback settling and output CM error. The SC-CMFB starts with its sense
* caps off by cm_kick (as after a disturbance), clocked at f_clk_hz, capacitive feedback configuration
* as in ota_settle; CM settling time to 1 mV of its final value, CM error = final CM - vcm.
.param cm_kick=0.1
*@CONDITIONS
.param cf={caps_c_a*cap_unit_c_f}
.param cs={cf*(1-ota_beta)/ota_beta}
.param cx={max(ota_c_load_f-(1-ota_beta)*cf, 0)}
.param ncyc=40
.param t_end={ncyc/f_clk_hz}
Vdd avdd 0 {vdd}
Vddb avdd_b 0 {vdd}
Vss avss 0 0
Vcm vcm 0 {vdd/2}
Iref avdd_b ibias 10u
Xb ibias vbn vbp vbcn vbcp avdd_b avss welkin_bias
Xota inp inn outp outn vcm phi1 phi1_b phi2 phi2_b vbn vbp vbcn vbcp avdd avss welkin_ota
* Two ideal non-overlapping phases at f_clk_hz (bench only; the cell clock is welkin_clkgen).
.param tper={1/f_clk_hz}
.param tno={clock_t_nonoverlap_ns*1e-9}
.param tr=0.2n
Vp1 phi1 0 pulse(0 {vdd} {tno} {tr} {tr} {tper/2-2*tno-tr} {tper})
Vp1b phi1_b 0 pulse({vdd} 0 {tno} {tr} {tr} {tper/2-2*tno-tr} {tper})
Vp2 phi2 0 pulse(0 {vdd} {tper/2+tno} {tr} {tr} {tper/2-2*tno-tr} {tper})
Vp2b phi2_b 0 pulse({vdd} 0 {tper/2+tno} {tr} {tr} {tper/2-2*tno-tr} {tper})
* The SC-CMFB node has no DC path: for the operating point only, an ideal CM detector holds it at
* the value the switched caps hold in operation (vbp + output CM - vcm + cm_kick); the ideal switch
* opens at t = 1 ns and the SC-CMFB runs alone from there.
B_ideal_cmdc cmdc_ideal 0 V=0.5*(v(outp)+v(outn))-v(vcm)+v(vbp)+cm_kick
Vrel_ideal rel_ideal 0 pwl(0 1 1n 1 1.1n 0)
S_ideal_cmdc cmdc_ideal xota.cmfb rel_ideal 0 sw_ideal
.model sw_ideal sw vt=0.5 ron=1k roff=1e15
C_ideal_sp inp vcm {cs}
C_ideal_sn inn vcm {cs}
C_ideal_fp outp inn {cf}
C_ideal_fn outn inp {cf}
R_ideal_fp outp inn 1e12
R_ideal_fn outn inp 1e12
C_ideal_xp outp 0 {cx}
C_ideal_xn outn 0 {cx}
.csparam t_end={t_end}
.csparam t_fin={t_end-8n}
.csparam tper={1/f_clk_hz}
.csparam ncyc={ncyc}
.control
tran 0.2n $&t_end 0 1n
* CM sampled at the end of each phi2 (what the next stage samples); settled = within 1 mV of the
* last sample from that cycle on
* No value is set before a meas (welkin/ngspice.py): a failed one prints no number.
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cmf find cm at=$&t_fin
let tt = tper - 8n
meas tran cm0 find cm at=$&tt
echo RESULT cmfb_cm_start_v $&cm0
echo RESULT cmfb_cm_error_v $&cmf
* The settling time needs every sample and the final value: nread counts the samples read (its
* let fails on a missing one) and the time is set only when all were, so a missing sample or final
* value prints no number rather than a time from the samples that were read.
let lastbad = ncyc + 0 * cmf
let nread = 0
let k = 1
while k < ncyc
  let tt = k * tper - 8n
  unlet cc
  meas tran cc find cm at=$&tt
  let nread = nread + 1 + 0 * cc
  if abs(cc - cmf) > 1m
    let lastbad = k
  end
  let k = k + 1
end
if nread = ncyc - 1
  let tsu = lastbad * tper * 1e6 + 0 * cmf
end
echo RESULT cmfb_settle_us $&tsu
.endc
.end

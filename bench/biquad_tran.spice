* biquad_tran: the transistor-level block (netlist/welkin_biquad.spice) driven by up to 8 tones.
* Writes wave.txt (time, differential output, differential input) for welkin.biquadsim; prints the
* average supply current (block + its 10 uA reference, both from avdd) over the window.
* Same tone/clock parameters as bench/biquad_ref_ideal.spice, so the two run side by side.
.param fclk=f_clk_hz tstop=200u tmax=10n tclk_edge=0.5n t_win0=100u
.param tone_f1=100k tone_a1=0.1 tone_f2=1k tone_a2=0 tone_f3=1k tone_a3=0 tone_f4=1k tone_a4=0
.param tone_f5=1k tone_a5=0 tone_f6=1k tone_a6=0 tone_f7=1k tone_a7=0 tone_f8=1k tone_a8=0
.param ibias=10u
* tones start at tone_td; kick_c/kick_s weight a copy of tone 1 (cos and sin) on [tone_td, kick_t1):
* computed by welkin.post.ident.kicks so the output starts on its steady state (THD run)
.param tone_td=0 kick_c=0 kick_s=0 kick_t1=0
*@CONDITIONS
.param tper={1/fclk}
vdd avdd 0 {vdd}
vss avss 0 0
vcm vcm 0 {vdd/2}
* clk low in the first half period: phi1 there (welkin_clkgen: clk low -> phi1)
vclk clk 0 pulse(0 {vdd} {tper/2-tclk_edge/2} {tclk_edge} {tclk_edge} {tper/2-tclk_edge} {tper})
iref avdd ibias_10u {ibias}
vt1 x1 0 sin(0 {tone_a1} {tone_f1} {tone_td})
vt2 x2 x1 sin(0 {tone_a2} {tone_f2} {tone_td})
vt3 x3 x2 sin(0 {tone_a3} {tone_f3} {tone_td})
vt4 x4 x3 sin(0 {tone_a4} {tone_f4} {tone_td})
vt5 x5 x4 sin(0 {tone_a5} {tone_f5} {tone_td})
vt6 x6 x5 sin(0 {tone_a6} {tone_f6} {tone_td})
vt7 x7 x6 sin(0 {tone_a7} {tone_f7} {tone_td})
vt8 x8 x7 sin(0 {tone_a8} {tone_f8} {tone_td})
* bench-only behavioural kick and ideal differential drive around vcm (not part of the block)
bkick x9 x8 v = (time >= {tone_td} && time < {kick_t1}) ?
+ ({kick_c}*cos(2*pi*{tone_f1}*(time-{tone_td})) + {kick_s}*sin(2*pi*{tone_f1}*(time-{tone_td}))) : 0
einp inp vcm x9 0 0.5
einn inn vcm x9 0 -0.5
xdut inp inn outp outn clk vcm ibias_10u avdd avss welkin_biquad
.csparam t_win0={t_win0} tstop={tstop}
* KLU took ~7x more Newton iterations per step than the sparse solver on this block (measured).
.options sparse
.tran {tmax} {tstop} 0 {tmax}
.control
set wr_singlescale
run
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata wave.txt vout vin
let i_avdd = -1
meas tran i_avdd_avg avg i(vdd) from=$&t_win0 to=$&tstop
let i_avdd = -i_avdd_avg * 1e6
let vcm_out = -1
meas tran vcm_out_avg avg v(outp) from=$&t_win0 to=$&tstop
echo "RESULT i_avdd_ua $&i_avdd"
echo "RESULT v_outp_avg $&vcm_out_avg"
.endc
.end

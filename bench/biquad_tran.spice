* biquad_tran: the transistor-level block (netlist/welkin_biquad.spice) driven by up to 8 tones.
* Writes wave.txt (time, differential output, differential input) for welkin.biquadsim; prints the
* average supply current (block + its 10 uA reference, both from avdd) over the window.
* Same tone/clock parameters as bench/biquad_ref_ideal.spice, so the two run side by side.
.param fclk=f_clk_hz tstop=200u tmax=10n tclk_edge=0.5n t_win0=100u
.param tone_f1=100k tone_a1=0.1 tone_f2=1k tone_a2=0 tone_f3=1k tone_a3=0 tone_f4=1k tone_a4=0
.param tone_f5=1k tone_a5=0 tone_f6=1k tone_a6=0 tone_f7=1k tone_a7=0 tone_f8=1k tone_a8=0
.param ibias=10u
* The tones run on [tone_td, tone_t1), the THD tone (thd_a, thd_f) on [thd_td, thd_t1); kick_c/kick_s
* weight a cosine and a sine copy of it on [thd_td, kick_t1) so that the output starts near its
* steady state (welkin.post.ident.kicks).
* thd_ramp (V/s) raises the THD tone's amplitude linearly from thd_a (the dynamic-range ramp).
.param tone_td=0 tone_t1=1 thd_a=0 thd_ramp=0 thd_f=100k thd_td=0 thd_t1=1 kick_c=0 kick_s=0 kick_t1=0
* Solver schedule: with t_tight1 > 0 the run holds trtol=tight_trtol on [t_tight0, t_tight1) only
* (the identification record) and ngspice's default trtol (7) elsewhere; the supply current is
* averaged over [t_win0, t_win1].
.param t_tight0=0 t_tight1=0 tight_trtol=1 t_win1=200u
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
* bench-only behavioural gate, THD tone and kick, ideal differential drive around vcm (not part of the block)
bdrive x9 0 v = ((time < {tone_t1}) ? v(x8) : 0)
+ + ((time >= {thd_td} && time < {thd_t1}) ?
+ ({thd_a} + {thd_ramp}*(time-{thd_td}))*sin(2*pi*{thd_f}*(time-{thd_td})) : 0)
+ + ((time >= {thd_td} && time < {kick_t1}) ?
+ ({kick_c}*cos(2*pi*{thd_f}*(time-{thd_td})) + {kick_s}*sin(2*pi*{thd_f}*(time-{thd_td}))) : 0)
einp inp vcm x9 0 0.5
einn inn vcm x9 0 -0.5
xdut inp inn outp outn clk vcm ibias_10u avdd avss welkin_biquad
* only what the control block reads: a long reference run held every node and ran out of memory
.save v(outp) v(outn) v(inp) v(inn) i(vdd)
.csparam t_win0={t_win0} tstop={tstop} t_tight0={t_tight0} t_tight1={t_tight1} tight_trtol={tight_trtol} t_win1={t_win1}
* KLU took ~7x more Newton iterations per step than the sparse solver on this block (measured).
.options sparse
.tran {tmax} {tstop} 0 {tmax}
.control
set wr_singlescale
if t_tight1 > 0
  stop when time > $&t_tight0
  run
  delete all
  option trtol=$&tight_trtol
  stop when time > $&t_tight1
  resume
  delete all
  option trtol=7
  resume
else
  run
end
* solver statistics (time points, iterations) into the log, for the cost of each form
rusage all
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata wave.txt vout vin
* No value is set before a meas (welkin/ngspice.py): a failed one prints no number, read as NaN.
* ngspice does not fail an avg whose window runs past the end of the run: it clamps the window
* there (reading 0 when the whole window is past it). So the window is held to the run first.
let tend = time[length(time)-1]
if t_win0 >= 0 & t_win1 <= tend * 1.000001 & t_win0 < t_win1
  meas tran i_avdd_avg avg i(vdd) from=$&t_win0 to=$&t_win1
  meas tran vcm_out_avg avg v(outp) from=$&t_win0 to=$&t_win1
end
let i_avdd = -i_avdd_avg * 1e6
echo "RESULT i_avdd_ua $&i_avdd"
echo "RESULT v_outp_avg $&vcm_out_avg"
.endc
.end

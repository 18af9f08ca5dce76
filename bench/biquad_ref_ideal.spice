* biquad_ref_ideal: IDEAL reference model of the welkin biquad (bench only, never sign-off).
* Same topology as netlist/welkin_biquad.spice (docs/hand_analysis.md): fully differential LDI loop,
* stray-insensitive 4-switch branches, bottom plate (left) on the delayed phases. Ideal `sw`
* switches, ideal clock pulses, ideal differential amplifiers (VCVS, gain ref_a0), ideal caps of the
* design file's unit counts (caps_c_xx * cap_unit_c_f). Writes wave.txt: time, v(out), v(in) diff.
* bench defaults first: the runner's overrides (conditions line below) come later and win
.param fclk=f_clk_hz ref_a0=1e5 ref_cstray=0
.param tper={1/fclk} tnov={clock_t_nonoverlap_ns*1n} tdel={clock_t_delay_ns*1n} tedge=0.1n
.param tstop=200u tmax=10n
* up to 8 input tones (differential peak amplitude tone_aK at tone_fK); a=0 disables one
.param tone_f1=100k tone_a1=0.1 tone_f2=1k tone_a2=0 tone_f3=1k tone_a3=0 tone_f4=1k tone_a4=0
.param tone_f5=1k tone_a5=0 tone_f6=1k tone_a6=0 tone_f7=1k tone_a7=0 tone_f8=1k tone_a8=0
* faults (planted in benches only): swap_int2=1 swaps phi1<->phi2 on c_12 and integrator 2
.param swap_int2=0 extra_c_a=0
* parasitic test: ref_ps=1 builds the loop from parasitic-sensitive branches; ref_cstray on each
.param ref_ps=0

*@CONDITIONS
.model sw_ideal sw vt={vdd/2} vh=0.01 ron=10 roff=1e12

* --- ideal two-phase non-overlapping clock; phi1 high (nov .. T/2), phi2 high (T/2+nov .. T);
* the delayed phases fall tdel after their phase (bottom-plate sampling)
vphi1  phi1  0 pulse(0 {vdd} {tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vphi1d phi1d 0 pulse(0 {vdd} {tnov} {tedge} {tedge} {tper/2-tnov-tedge+tdel} {tper})
vphi2  phi2  0 pulse(0 {vdd} {tper/2+tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vphi2d phi2d 0 pulse(0 {vdd} {tper/2+tnov} {tedge} {tedge} {tper/2-tnov-tedge+tdel} {tper})
* integrator 2's phases, swapped by the planted fault
bi2a  i2a  0 v = {swap_int2} > 0.5 ? v(phi1)  : v(phi2)
bi2ad i2ad 0 v = {swap_int2} > 0.5 ? v(phi1d) : v(phi2d)
bi2b  i2b  0 v = {swap_int2} > 0.5 ? v(phi2)  : v(phi1)
bi2bd i2bd 0 v = {swap_int2} > 0.5 ? v(phi2d) : v(phi1d)

vcm vcm 0 {vdd/2}
* differential input around vcm
vt1 x1 0 sin(0 {tone_a1} {tone_f1})
vt2 x2 x1 sin(0 {tone_a2} {tone_f2})
vt3 x3 x2 sin(0 {tone_a3} {tone_f3})
vt4 x4 x3 sin(0 {tone_a4} {tone_f4})
vt5 x5 x4 sin(0 {tone_a5} {tone_f5})
vt6 x6 x5 sin(0 {tone_a6} {tone_f6})
vt7 x7 x6 sin(0 {tone_a7} {tone_f7})
vt8 x8 x7 sin(0 {tone_a8} {tone_f8})
einp inp vcm x8 0 0.5
einn inn vcm x8 0 -0.5

* branch, stray-insensitive (ps=0): left plate src<->vcm on the delayed phases, right plate vcm<->s.
* ps=1 (parasitic test only): the parasitic-sensitive branch with the same cap and phases: left
* plate from srcx (opposite polarity, since this branch inverts) on ls, to s on rd, right plate at
* vcm; the strays cs on its left plate then add to c.
.subckt ref_branch src srcx s vcm ls rs ld rd c=1p cs=0 ps=0
bg1 g1 0 v = {ps} > 0.5 ? 0 : v(ls)
bg1x g1x 0 v = {ps} > 0.5 ? v(ls) : 0
bg2 g2 0 v = {ps} > 0.5 ? 0 : v(ld)
bg3 g3 0 v = {ps} > 0.5 ? {vdd} : v(rs)
bg4 g4 0 v = {ps} > 0.5 ? 0 : v(rd)
bg5 g5 0 v = {ps} > 0.5 ? v(rd) : 0
s1 src l g1 0 sw_ideal
s1x srcx l g1x 0 sw_ideal
s2 l vcm g2 0 sw_ideal
s3 r vcm g3 0 sw_ideal
s4 r s g4 0 sw_ideal
s5 l s g5 0 sw_ideal
c1 l r {c}
cs1 l 0 {cs+1e-18}
cs2 r 0 {cs+1e-18}
.ends

* ideal fully differential amplifier: out diff = -a0 * (s_p - s_n), cm = vcm
.subckt ref_amp sp sn outp outn vcm a0=1e5
eop outp vcm sn sp {a0/2}
eon outn vcm sp sn {a0/2}
.ends

.param cu=cap_unit_c_f
* integrator 1: summing nodes s1p (cap c_a to outp) / s1n; integrates on phi2, samples on phi1
xa1 s1p s1n outp outn vcm ref_amp a0={ref_a0}
ca1p s1p outp {(caps_c_a+extra_c_a)*cu}
ca1n s1n outn {(caps_c_a+extra_c_a)*cu}
xinp inp inn s1p vcm phi1d phi1 phi2d phi2 ref_branch c={caps_c_in*cu} cs={ref_cstray} ps={ref_ps}
xinn inn inp s1n vcm phi1d phi1 phi2d phi2 ref_branch c={caps_c_in*cu} cs={ref_cstray} ps={ref_ps}
* damping from v1, cross-wired (negative)
xqp outn outp s1p vcm phi1d phi1 phi2d phi2 ref_branch c={caps_c_q*cu} cs={ref_cstray} ps={ref_ps}
xqn outp outn s1n vcm phi1d phi1 phi2d phi2 ref_branch c={caps_c_q*cu} cs={ref_cstray} ps={ref_ps}
* loop feedback from v2, cross-wired (negative)
x21p v2n v2p s1p vcm phi1d phi1 phi2d phi2 ref_branch c={caps_c_21*cu} cs={ref_cstray} ps={ref_ps}
x21n v2p v2n s1n vcm phi1d phi1 phi2d phi2 ref_branch c={caps_c_21*cu} cs={ref_cstray} ps={ref_ps}
* integrator 2: samples v1 on phi2, dumps on phi1 (delay-free on v1)
xa2 s2p s2n v2p v2n vcm ref_amp a0={ref_a0}
cb2p s2p v2p {caps_c_b*cu}
cb2n s2n v2n {caps_c_b*cu}
x12p outp outn s2p vcm i2ad i2a i2bd i2b ref_branch c={caps_c_12*cu} cs={ref_cstray} ps={ref_ps}
x12n outn outp s2n vcm i2ad i2a i2bd i2b ref_branch c={caps_c_12*cu} cs={ref_cstray} ps={ref_ps}

.tran {tmax} {tstop} 0 {tmax}
.control
set wr_singlescale
run
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata wave.txt vout vin
meas tran vmax max vout
print vmax
echo "RESULT ref_done 1"
.endc
.end

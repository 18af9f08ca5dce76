* noise_biquad: transient noise of the welkin biquad on its IDEAL reference model (bench only,
* derived from bench/biquad_ref_ideal.spice: ideal `sw` switches, ideal amplifiers, ideal caps of
* the design file's unit counts). No input. Noise enters as trnoise sources sized by
* welkin.biquadsim.noise from .noise runs of bench/noise_static.spice at the same corner:
* - kT/C: a white source in series with each branch cap (tn_kt_<branch> V rms), new value every
*   half period (tn_kt_nt = T/2, grid on the switch-opening instants), so the charge each sampling
*   and each dump phase leaves on the cap has the .noise-measured variance of that cap.
* - OTA: a source in series with each ideal amplifier's positive input: white (tn_ota_na) on the
*   grid tn_ota_nt chosen so its point variance equals the transistor loop's sampled variance and
*   its density equals the OTA's white density, plus the fitted 1/f part (tn_ota_alpha, tn_ota_amp).
* Each source is its own random sequence (ngspice draws per source). Writes wave.txt: time, v(out) diff on a T/8 grid.
.param fclk=f_clk_hz ref_a0=1e5
.param tper={1/fclk} tnov={clock_t_nonoverlap_ns*1n} tdel={clock_t_delay_ns*1n} tedge=0.1n
.param tstop=1m tmax=10n
.param tn_kt_nt={tper/2} tn_kt_c_in=0 tn_kt_c_q=0 tn_kt_c_21=0 tn_kt_c_12=0
.param tn_ota_na=0 tn_ota_nt=10n tn_ota_alpha=0 tn_ota_amp=0
*@CONDITIONS
.model sw_ideal sw vt={vdd/2} vh=0.01 ron=10 roff=1e12

* ideal two-phase non-overlapping clock, as in bench/biquad_ref_ideal.spice
vphi1  phi1  0 pulse(0 {vdd} {tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vphi1d phi1d 0 pulse(0 {vdd} {tnov} {tedge} {tedge} {tper/2-tnov-tedge+tdel} {tper})
vphi2  phi2  0 pulse(0 {vdd} {tper/2+tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vphi2d phi2d 0 pulse(0 {vdd} {tper/2+tnov} {tedge} {tedge} {tper/2-tnov-tedge+tdel} {tper})

vcm vcm 0 {vdd/2}
* no input signal: both inputs at vcm
vinp inp vcm 0
vinn inn vcm 0

* stray-insensitive branch with its kT/C source between the left plate switch node and the cap
.subckt ref_nbranch src s vcm ls rs ld rd c=1p na=0 nt=1u
s1 src l ls 0 sw_ideal
s2 l vcm ld 0 sw_ideal
s3 r vcm rs 0 sw_ideal
s4 r s rd 0 sw_ideal
vkt l lc dc 0 trnoise({na} {nt} 0 0)
c1 lc r {c}
cs1 l 0 1e-18
cs2 r 0 1e-18
.ends

* ideal fully differential amplifier with its input noise in series with the positive input
.subckt ref_namp sp sn outp outn vcm a0=1e5 na=0 nt=10n alpha=0 amp=0
vn sp spn dc 0 trnoise({na} {nt} {alpha} {amp})
eop outp vcm sn spn {a0/2}
eon outn vcm spn sn {a0/2}
.ends

.param cu=cap_unit_c_f
* integrator 1: integrates on phi2, its branches sample on phi1
xa1 s1p s1n outp outn vcm ref_namp a0={ref_a0} na={tn_ota_na} nt={tn_ota_nt} alpha={tn_ota_alpha} amp={tn_ota_amp}
ca1p s1p outp {caps_c_a*cu}
ca1n s1n outn {caps_c_a*cu}
xinp inp s1p vcm phi1d phi1 phi2d phi2 ref_nbranch c={caps_c_in*cu} na={tn_kt_c_in} nt={tn_kt_nt}
xinn inn s1n vcm phi1d phi1 phi2d phi2 ref_nbranch c={caps_c_in*cu} na={tn_kt_c_in} nt={tn_kt_nt}
xqp outn s1p vcm phi1d phi1 phi2d phi2 ref_nbranch c={caps_c_q*cu} na={tn_kt_c_q} nt={tn_kt_nt}
xqn outp s1n vcm phi1d phi1 phi2d phi2 ref_nbranch c={caps_c_q*cu} na={tn_kt_c_q} nt={tn_kt_nt}
x21p v2n s1p vcm phi1d phi1 phi2d phi2 ref_nbranch c={caps_c_21*cu} na={tn_kt_c_21} nt={tn_kt_nt}
x21n v2p s1n vcm phi1d phi1 phi2d phi2 ref_nbranch c={caps_c_21*cu} na={tn_kt_c_21} nt={tn_kt_nt}
* integrator 2: integrates on phi1, c_12 samples v1 on phi2
xa2 s2p s2n v2p v2n vcm ref_namp a0={ref_a0} na={tn_ota_na} nt={tn_ota_nt} alpha={tn_ota_alpha} amp={tn_ota_amp}
cb2p s2p v2p {caps_c_b*cu}
cb2n s2n v2n {caps_c_b*cu}
x12p outp s2p vcm phi2d phi2 phi1d phi1 ref_nbranch c={caps_c_12*cu} na={tn_kt_c_12} nt={tn_kt_nt}
x12n outn s2n vcm phi2d phi2 phi1d phi1 ref_nbranch c={caps_c_12*cu} na={tn_kt_c_12} nt={tn_kt_nt}

* print step T/8: linearize then holds the T/4-into-period sample points exactly, in a small file
.tran {tper/8} {tstop} 0 {tmax}
.control
set wr_singlescale
run
let vout = v(outp) - v(outn)
linearize vout
wrdata wave.txt vout
echo "RESULT noise_done 1"
.endc
.end

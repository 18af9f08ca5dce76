* integrator_parasitic: the parasitic test (ideal parts: a bench about the topology, not a cell).
* Two single-ended SC integrators with the same caps (switched c1 = int_c1 units, integrating c =
* int_c units of cap_unit_c_f), an ideal amplifier (VCVS, gain int_a0) each, and the same stray
* int_cstray on every switch node and on the summing node:
*  ps: parasitic-sensitive (ref. lines 374-392): c1 from node x to ground, x to vin on phi1, to s on phi2
*  si: stray-insensitive non-inverting (ref. lines 512-538), bottom plate on the delayed phase
* A DC input int_vin (against vcm) ramps each output by gain*int_vin per period; the gain is read
* from the held output (mid-phi1) at periods int_k0 and int_k1.
.param int_c1=8 int_c=51 int_a0=1e5 int_cstray=0 int_vin=10m int_k0=2 int_k1=12
.param fclk=f_clk_hz
*@CONDITIONS
.param tper={1/fclk} tnov={clock_t_nonoverlap_ns*1n} tdel={clock_t_delay_ns*1n} tedge=0.1n
.param cu=cap_unit_c_f
.model sw_ideal sw vt={vdd/2} vh=0.01 ron=10 roff=1e12

vphi1  phi1  0 pulse(0 {vdd} {tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vphi1d phi1d 0 pulse(0 {vdd} {tnov} {tedge} {tedge} {tper/2-tnov-tedge+tdel} {tper})
vphi2  phi2  0 pulse(0 {vdd} {tper/2+tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vphi2d phi2d 0 pulse(0 {vdd} {tper/2+tnov} {tedge} {tedge} {tper/2-tnov-tedge+tdel} {tper})
vcm vcm 0 {vdd/2}
vin vin vcm {int_vin}

* parasitic-sensitive; strays referenced to vcm (the signal ground of this single-ended bench)
sp1 vin xp phi1d 0 sw_ideal
sp2 xp sp phi2 0 sw_ideal
cp1 xp vcm {int_c1*cu}
cpx xp vcm {int_cstray+1e-18}
cps_p sp vcm {int_cstray+1e-18}
cpi sp op {int_c*cu}
* DC path for the operating point only (tau ~ 0.5 s): the switches' roff would tie s to vin
rpi sp op 1e12
eap op vcm vcm sp {int_a0}

* stray-insensitive non-inverting
ss1 vin l phi1d 0 sw_ideal
ss2 l vcm phi2d 0 sw_ideal
ss3 r vcm phi1 0 sw_ideal
ss4 r ss phi2 0 sw_ideal
cs1 l r {int_c1*cu}
csl l vcm {int_cstray+1e-18}
csr r vcm {int_cstray+1e-18}
css ss vcm {int_cstray+1e-18}
csi ss os {int_c*cu}
rsi ss os 1e12
eas os vcm vcm ss {int_a0}

.csparam t_k0={(int_k0+0.25)*tper} t_k1={(int_k1+0.25)*tper} n_k={int_k1-int_k0} v_in={int_vin}
.tran 2n {(int_k1+1)*tper} 0 2n
.control
run
* no value set before a meas: a failed one prints no number (welkin/ngspice.py)
meas tran p0 find v(op) at=$&t_k0
meas tran p1 find v(op) at=$&t_k1
meas tran s0 find v(os) at=$&t_k0
meas tran s1 find v(os) at=$&t_k1
let gain_ps = (p1 - p0) / n_k / v_in
let gain_si = (s1 - s0) / n_k / v_in
echo "RESULT gain_ps $&gain_ps"
echo "RESULT gain_si $&gain_si"
.endc
.end

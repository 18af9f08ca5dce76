* sw_ron: welkin_tgate on-resistance over the signal range, switch on (ctl=avdd, ctl_b=avss).
* 1 mV across the switch from a source in parallel: Ron = 1 mV / I.
* cells: welkin_tgate.spice
* Variables (.param overrides): sw_v_lo, sw_v_hi (signal range, V).
.param sw_v_lo=0.5 sw_v_hi=1.3
*@CONDITIONS
Vdd avdd 0 {vdd}
Vss avss 0 0
Vsig a 0 0.9
Vdiff a b 1m
Vrange lo 0 {sw_v_lo}
Vrange2 hi 0 {sw_v_hi}
XSW a b avdd avss avdd avss welkin_tgate
.control
op
let vlo = v(lo)
let vhi = v(hi)
let vstep = (vhi - vlo)/80
* the sweep's bounds as variables, then an empty plot: a failed dc leaves nothing of the op plot to
* read, and its figures print no number (welkin/ngspice.py)
set vlo = "$&vlo"
set vhi = "$&vhi"
set vstep = "$&vstep"
setplot new
dc vsig $vlo $vhi $vstep
let ron = 1e-3/abs(i(vdiff))
let rmax = vecmax(ron)
echo RESULT ron_max_ohm $&rmax
let rlo = ron[0]
let rmid = ron[40]
let rhi = ron[80]
echo RESULT ron_lo_ohm $&rlo
echo RESULT ron_mid_ohm $&rmid
echo RESULT ron_hi_ohm $&rhi
.endc
.end

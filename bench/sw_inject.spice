* sw_inject: charge-injection offset a welkin_tgate leaves on a sampling MiM capacitor
* (bottom plate, met3, on the switch as for the left-plate switches; top plate on vcm).
* Units by the instance multiplier m: the kit model ignores MF and uses mult only for mismatch.
* The switch opens with complementary edges of sw_tedge_ns; offset = V after - V before opening.
* cells: welkin_tgate.spice
* Variables (.param overrides): sw_c_units (MiM units of cap_unit, e.g. caps_c_in or caps_c_a),
* sw_tedge_ns (gate edge 0-100 %; ~0.4 ns is what welkin_clkgen gives at its switch load),
* sw_v_lo, sw_v_hi (signal range, V): the input is sampled at lo, mid and hi
* (results _1, _2, _3).
.param sw_c_units=caps_c_in sw_tedge_ns=0.4 sw_v_lo=0.5 sw_v_hi=1.3
*@CONDITIONS
Vdd avdd 0 {vdd}
Vss avss 0 0
Vcm vcm 0 {vdd/2}
Vin a 0 {vdd/2}
* switch on for 40 ns, then opens at 40 ns
Vctl ctl 0 PWL(0 {vdd} 40n {vdd} {40n+sw_tedge_ns*1e-9} 0)
Vctlb ctl_b 0 PWL(0 0 40n 0 {40n+sw_tedge_ns*1e-9} {vdd})
Vrange lo 0 {sw_v_lo}
Vrange2 hi 0 {sw_v_hi}
XSW a b ctl ctl_b avdd avss welkin_tgate
XC vcm b sky130_fd_pr__cap_mim_m3_1 W={cap_unit_w_um} L={cap_unit_l_um} m={sw_c_units}
.control
* read the range from nodes into variables (vectors do not survive a change of plot)
op
let x = v(lo)
set v1 = "$&x"
let x = (v(lo) + v(hi))/2
set v2 = "$&x"
let x = v(hi)
set v3 = "$&x"
* samples 1, 2, 3 = lo, mid, hi
set k = 0
foreach vv $v1 $v2 $v3
  let k = $k + 1
  set k = "$&k"
  alter vin $vv
* an empty plot before each run, so a failed run leaves nothing of the last pass to read, and no
* value set before a meas: a failed one prints no number (welkin/ngspice.py)
  setplot new
  tran 0.01n 60n 0 0.02n
  meas tran vbef find v(b) at=39.5n
  meas tran vaft find v(b) at=58n
  let dmv = (vaft - vbef)*1e3
  let emv = (vbef - $vv)*1e3
  echo RESULT vin_$k $vv
  echo RESULT inj_mv_$k $&dmv
  echo RESULT track_err_mv_$k $&emv
end
.endc
.end

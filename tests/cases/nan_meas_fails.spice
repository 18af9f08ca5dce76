* nan_meas_fails: measurements that fail must read NaN, never a number (tests/test_nan.py).
* A 1 kHz sine over 1 ms; written as every bench is (welkin/ngspice.py): no value set before a
* meas, a windowed meas held to the run.
V1 a 0 SIN(0 1 1k)
R1 a 0 1k
.csparam t_win0=2m t_win1=3m
.tran 1u 1m
.control
run
* succeeds: the peak at a quarter period
meas tran v_peak find v(a) at=0.25m
echo "RESULT v_peak $&v_peak"
* fails: a point past the end of the run, and a figure made from it
meas tran v_late find v(a) at=5m
let v_late_mv = v_late * 1e3
echo "RESULT v_late $&v_late"
echo "RESULT v_late_mv $&v_late_mv"
* fails: a window past the end of the run, held to the run as the benches hold theirs
let tend = time[length(time)-1]
if t_win0 >= 0 & t_win1 <= tend * 1.000001 & t_win0 < t_win1
  meas tran i_win avg i(v1) from=$&t_win0 to=$&t_win1
end
let i_win_ua = -i_win * 1e6
echo "RESULT i_win_ua $&i_win_ua"
* ngspice's own reading of that window, not held to the run: 0 (the reason for the check above)
meas tran i_raw avg i(v1) from=$&t_win0 to=$&t_win1
let i_raw_ua = -i_raw * 1e6
echo "RESULT i_raw_ua $&i_raw_ua"
.endc
.end

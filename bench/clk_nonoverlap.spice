* clk_nonoverlap: welkin_clkgen edge times over three half-periods, each phase (and complement) loaded
* by 12 transmission gates (welkin_tgate), so the Python post-processing can form the
* non-overlap gaps, the phi->phid delay and the phase widths.
* cells: welkin_clkgen.spice welkin_tgate.spice
* Variables (.param overrides): f_clk_hz (design file), clk_tr_ns (input clock edge).
.param clk_tr_ns=0.5
* trtol=1: edge times within ~10 ps of a 5 ps max-step run, at a third of its cost
.options trtol=1
*@CONDITIONS
.param tper={1/f_clk_hz}

Vdd avdd 0 {vdd}
Vss avss 0 0
Vcm vcm 0 {vdd/2}
* ideal clock source (bench only): high for the first half period
Vclk clk 0 PULSE(0 {vdd} 0 {clk_tr_ns*1e-9} {clk_tr_ns*1e-9} {tper/2-clk_tr_ns*1e-9} {tper})
* period as a node, so .control can read it
Vper per 0 {tper}

XCG clk phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b avdd avss welkin_clkgen

* 12 switches per phase: one side of the biquad's branches plus CMFB (see topology notes)
.subckt load12 ctl ctl_b vcm avdd avss
X1 vcm vcm ctl ctl_b avdd avss welkin_tgate
X2 vcm vcm ctl ctl_b avdd avss welkin_tgate
X3 vcm vcm ctl ctl_b avdd avss welkin_tgate
X4 vcm vcm ctl ctl_b avdd avss welkin_tgate
X5 vcm vcm ctl ctl_b avdd avss welkin_tgate
X6 vcm vcm ctl ctl_b avdd avss welkin_tgate
X7 vcm vcm ctl ctl_b avdd avss welkin_tgate
X8 vcm vcm ctl ctl_b avdd avss welkin_tgate
X9 vcm vcm ctl ctl_b avdd avss welkin_tgate
X10 vcm vcm ctl ctl_b avdd avss welkin_tgate
X11 vcm vcm ctl ctl_b avdd avss welkin_tgate
X12 vcm vcm ctl ctl_b avdd avss welkin_tgate
.ends load12
XL1 phi1 phi1_b vcm avdd avss load12
XL2 phi2 phi2_b vcm avdd avss load12
XL1D phi1d phi1d_b vcm avdd avss load12
XL2D phi2d phi2d_b vcm avdd avss load12

.control
* op first only to read the period, so tstop follows f_clk_hz (1.7 periods). The op point is a
* settled latch state (clk low: phi1 family high), so the first edges are already representative.
op
let tstop = 1.7*v(per)
tran 0.1n $&tstop
let vh = v(avdd)[0]/2
let tp = v(per)[0]*1e9
echo RESULT period_ns $&tp
* one window per clock edge (0.5, 1.0, 1.5 periods): every signal crosses vh once in each.
* No value is set before a meas, and each pass unsets the last pass's (a failed meas keeps it):
* a crossing not found prints no number (welkin/ngspice.py).
foreach w 1 2 3
  let td = (0.5*$w - 0.25)*v(per)[0]
  foreach s phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b
    unlet tx txn
    meas tran tx when v($s)=$&vh cross=1 td=$&td
    let txn = tx*1e9
    echo RESULT t{$w}_$s $&txn
  end
end
* 10-90 % fall times of phi1 and phi1d at the switch load (window 2), for the gap margin
let v10 = 0.1*v(avdd)[0]
let v90 = 0.9*v(avdd)[0]
let td = 0.75*v(per)[0]
foreach s phi1 phi1d phi1_b
  unlet ta tb tt
  meas tran ta when v($s)=$&v90 cross=1 td=$&td
  meas tran tb when v($s)=$&v10 cross=1 td=$&td
  let tt = abs(tb - ta)*1e9
  echo RESULT tedge_$s $&tt
end
.endc
.end

* va_model_ac: AC response of the Verilog-A model (model/welkin_biquad.va, compiled by OpenVAF)
* from the design file's unit counts, and f0 following the f_clk parameter.
* Three instances differ only in f_clk (fclk_1..3, overridable .params); n2 runs at the design
* f_CLK and its band is written to band.txt (frequency, re, im of the differential output).
* Run by welkin.model, which places the .osdi at ../welkin_biquad.osdi beside the run folder.
* Results: fclk_<n>, f0_<n> (Hz), gain_<n> (dB), q_<n> (f0 over the -3 dB bandwidth).
*@CONDITIONS
.param fclk_1=1e6 fclk_2=f_clk_hz fclk_3=6e6
vdd avdd 0 {vdd}
vss avss 0 0
vcmr vcm 0 {vdd/2}
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5
vclk clk 0 0
* f_clk values made readable in .control through dummy resistors
rfc1 fc1 0 {fclk_1}
rfc2 fc2 0 {fclk_2}
rfc3 fc3 0 {fclk_3}
ibias1 avdd ib1 10u
ibias2 avdd ib2 10u
ibias3 avdd ib3 10u
n1 inp inn outp1 outn1 clk vcm ib1 avdd avss wb_ref1
n2 inp inn outp2 outn2 clk vcm ib2 avdd avss wb_ref2
n3 inp inn outp3 outn3 clk vcm ib3 avdd avss wb_ref3
.model wb_ref1 welkin_biquad c_in={caps_c_in} c_q={caps_c_q} c_21={caps_c_21} c_a={caps_c_a}
+ c_12={caps_c_12} c_b={caps_c_b} f_clk={fclk_1}
.model wb_ref2 welkin_biquad c_in={caps_c_in} c_q={caps_c_q} c_21={caps_c_21} c_a={caps_c_a}
+ c_12={caps_c_12} c_b={caps_c_b} f_clk={fclk_2}
.model wb_ref3 welkin_biquad c_in={caps_c_in} c_q={caps_c_q} c_21={caps_c_21} c_a={caps_c_a}
+ c_12={caps_c_12} c_b={caps_c_b} f_clk={fclk_3}

.control
pre_osdi ../welkin_biquad.osdi
op
foreach n 1 2 3
  let fcx = @rfc$n[resistance]
  echo RESULT fclk_$n $&fcx
end
* 1 kHz .. 1 MHz covers f0 for f_clk 1..6 MHz (f0 ~ f_clk/40)
* an empty plot first, so a failed ac leaves nothing of the op plot to read; no value set before a
* meas, and each pass unsets the last pass's (a failed meas keeps it): a failed one prints no
* number (welkin/ngspice.py)
setplot new
ac dec 4000 1k 1meg
foreach n 1 2 3
  unlet h dh gpk f0 g3 fl fh q
  let h = db(v(outp$n) - v(outn$n))
  let dh = deriv(h)
  meas ac gpk max h
  meas ac f0 when dh = 0 fall = 1
  let g3 = gpk - 3.0103
  meas ac fl when h = g3 rise = 1
  meas ac fh when h = g3 fall = 1
  let q = f0 / (fh - fl)
  echo RESULT f0_$n $&f0
  echo RESULT gain_$n $&gpk
  echo RESULT q_$n $&q
end
let hre = real(v(outp2) - v(outn2))
let him = imag(v(outp2) - v(outn2))
wrdata band.txt hre him
.endc
.end

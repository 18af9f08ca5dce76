* welkin_clkgen: two-phase non-overlapping clock generator from one clock input.
* Cross-coupled NOR latch; each side's feedback runs through delay chain D1 (t_delay: gives the
* delayed phase phiNd) then D2 (non-overlap), so the other phase rises only after phiNd has fallen.
* clk high -> phi2 family, clk low -> phi1 family (by wiring of the input inverters).
* Timing targets come from the design file: clock_t_delay_ns (phiNd fall lags phiN fall) and
* clock_t_nonoverlap_ns (phiNd fall to the other phase's rise, i.e. the smallest gap; phiN to the
* other phase then has t_nonoverlap + t_delay). Each chain is two long-L inverters; fitted at tt,
* 27 C, 1.8 V (W 0.42/0.84, loads as drawn): t_delay = 0.34 ns + 0.95 ns/um2 * L1^2 and
* gap = 0.27 ns + 0.81 ns/um2 * L2^2 (D2 plus the NOR). Corners move these: the benches check the
* gap at every corner, not these fits.
* Transistor-level gates only: sky130_fd_pr__nfet_01v8 / pfet_01v8.

.subckt welkin_clk_inv a y avdd avss wn=0.42 wp=0.84 l=0.15
XP y a avdd avdd sky130_fd_pr__pfet_01v8 W={wp} L={l} nf=1 mult=1
XN y a avss avss sky130_fd_pr__nfet_01v8 W={wn} L={l} nf=1 mult=1
.ends welkin_clk_inv

* 2-input NOR: series pMOS sized 4x for a balanced rise
.subckt welkin_clk_nor2 a b y avdd avss
XP1 x a avdd avdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 mult=1
XP2 y b x avdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 mult=1
XN1 y a avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XN2 y b avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
.ends welkin_clk_nor2

* always-on pass gate: matches one inverter delay so phi and phi_b cross together
.subckt welkin_clk_pass a y avdd avss
XN a avdd y avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1
XP a avss y avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1
.ends welkin_clk_pass

* one side: NOR output n -> phase, its complement, the delayed phase and complement, feedback f
.subckt welkin_clk_side in fb f ph ph_b phd phd_b avdd avss l1=1 l2=1
XNOR in fb n avdd avss welkin_clk_nor2
* undelayed phase (right-plate switches)
XPG n np avdd avss welkin_clk_pass
XI1 n m avdd avss welkin_clk_inv
XOB np ph_b avdd avss welkin_clk_inv wn=2 wp=4
XO m ph avdd avss welkin_clk_inv wn=1 wp=2
* D1: t_delay
XD1A n a1 avdd avss welkin_clk_inv l={l1}
XD1B a1 d avdd avss welkin_clk_inv l={l1}
XPGD d dp avdd avss welkin_clk_pass
XI2 d e avdd avss welkin_clk_inv
XODB dp phd_b avdd avss welkin_clk_inv wn=2 wp=4
XOD e phd avdd avss welkin_clk_inv wn=1 wp=2
* D2: non-overlap, feeds the other side's NOR
XD2A d b1 avdd avss welkin_clk_inv l={l2}
XD2B b1 f avdd avss welkin_clk_inv l={l2}
.ends welkin_clk_side

.subckt welkin_clkgen clk phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b avdd avss
.param clk_d1_0=0.34 clk_d1_k=0.95 clk_d2_0=0.27 clk_d2_k=0.81
.param clk_l1={max(0.15, sqrt(max(clock_t_delay_ns - clk_d1_0, 0)/clk_d1_k))}
.param clk_l2={max(0.15, sqrt(max(clock_t_nonoverlap_ns - clk_d2_0, 0)/clk_d2_k))}
XIA clk ck_b avdd avss welkin_clk_inv
XIB ck_b ck avdd avss welkin_clk_inv
XS1 ck f2 f1 phi1 phi1_b phi1d phi1d_b avdd avss welkin_clk_side l1={clk_l1} l2={clk_l2}
XS2 ck_b f1 f2 phi2 phi2_b phi2d phi2d_b avdd avss welkin_clk_side l1={clk_l1} l2={clk_l2}
.ends welkin_clkgen

# welkin_biquad: the one specification file. Shaped as a CACE 5.x datasheet.
# Every check, bench post-processor and the datasheet read their limits from here.
# Project keys beside CACE's: each parameter carries `brief` (the figure the brief gave, printed
# beside the limit in force) and `revisions` (at most one, made at the hand-analysis milestone,
# each with its engineering reason; the loader refuses a second).
name: welkin_biquad
description: >-
  Clock-tuned fully differential switched-capacitor bandpass biquad (two-integrator loop,
  stray-insensitive integrators) selecting the wake-up tone of a low-power wake-up receiver.
commit: null
PDK: sky130A
cace_format: 5.2

authorship:
  designer: welkin-biquad developers
  company: welkin-biquad (open IP)
  creation_date: 2026-12-16
  license: Apache-2.0

paths:
  root: ..
  schematic: netlist
  layout: layout
  netlist: build/netlist
  documentation: docs

context:
  note: >-
    Commercial SC filters (Yager and Laber, "Switched-Capacitor Filters Beat Active Filters at
    Their Own Game", cited in shared/references 000_c17a69c5ef1262f9.txt lines 289-298) reach
    about +/-0.3 % centre-frequency accuracy and Q up to 20. Printed as context only: these are
    not limits of this block.
  f0_accuracy_pct: 0.3
  q_max: 20

pins:
  inp:
    description: Positive differential input
    type: signal
    direction: input
  inn:
    description: Negative differential input
    type: signal
    direction: input
  outp:
    description: Positive differential bandpass output
    type: signal
    direction: output
  outn:
    description: Negative differential bandpass output
    type: signal
    direction: output
  clk:
    description: Clock input (f_CLK = 40 x f0), CMOS levels avss..avdd
    type: digital
    direction: input
  vcm:
    description: Common-mode reference (avdd/2), input and output common mode
    type: signal
    direction: input
  ibias_10u:
    description: Reference current sunk into the block (10 uA into an nMOS diode)
    type: signal
    direction: input
  avdd:
    description: Analog supply
    type: power
    direction: inout
    Vmin: 1.71
    Vmax: 1.89
  avss:
    description: Analog ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    description: Supply voltage
    display: AVDD
    unit: V
    typical: 1.8
  corner:
    description: Process corner
    display: Corner
    typical: tt
  temperature:
    description: Ambient temperature
    display: Temp
    unit: degC
    typical: 27
  f_clk:
    description: Clock frequency
    display: f_CLK
    unit: MHz
    typical: 4.0
  ibias:
    description: Reference current
    display: I_BIAS
    unit: uA
    typical: 10
  vcm:
    description: Common-mode reference
    display: V_CM
    unit: V
    typical: 0.9

# The conditions characterisation runs over. Corners are labelled by what the devices do
# (shared/toolchain.md: the kit's fs/sf header comments are reversed against the models).
conditions:
  corners:
    - {name: tt, lib: tt, vdd: 1.8, temperature: 27, label: "typical"}
    - {name: ss_hot_low, lib: ss, vdd: 1.71, temperature: 85, label: "slow n, slow p, 85 C, -5 %"}
    - {name: ff_cold_high, lib: ff, vdd: 1.89, temperature: -40, label: "fast n, fast p, -40 C, +5 %"}
    - {name: snfp, lib: fs, vdd: 1.8, temperature: 27, label: "slow n, fast p (kit section fs)"}
    - {name: fnsp, lib: sf, vdd: 1.8, temperature: 27, label: "fast n, slow p (kit section sf)"}
  short_corners: [tt, ss_hot_low, ff_cold_high]
  temperatures: [-40, 27, 85]
  supplies: [1.71, 1.8, 1.89]
  monte_carlo:
    lib_suffix: _mm
    seed: 20261216
    samples_full: 20
    samples_short: 8
    # the extracted view (C-only), each sample about 2.5x a schematic one
    samples_full_extracted: 20
    samples_short_extracted: 4

parameters:
  f0:
    description: Centre frequency at f_CLK = 4 MHz
    display: f0
    unit: kHz
    spec:
      minimum: {value: 99.0, fail: true}
      typical: {value: 100.0}
      maximum: {value: 101.0, fail: true}
    brief: "f0 = 100 kHz, error <= 1 % over corners and Monte Carlo"
    revisions: []
    resolution: 0.001
    runs: [corner, grid, mc, cx, cx_mc, rcx]
  f0_error:
    description: Centre-frequency error against 100 kHz over corners and MC
    display: f0 error
    unit: "%"
    spec:
      maximum: {value: 1.0, fail: true}
    brief: "<= 1 %"
    revisions: []
    resolution: 0.001
    runs: [corner, grid, mc, cx, cx_mc, rcx, tuning]
  q:
    description: Quality factor of the bandpass
    display: Q
    unit: ""
    spec:
      minimum: {value: 7.2, fail: true}
      typical: {value: 8.0}
      maximum: {value: 8.8, fail: true}
    brief: "Q = 8 +/- 10 %"
    revisions: []
    resolution: 0.001
    runs: [corner, grid, mc, cx, cx_mc, rcx, tuning]
  gain_center:
    description: Differential gain at f0
    display: Centre gain
    unit: dB
    spec:
      minimum: {value: -0.5, fail: true}
      typical: {value: 0.0}
      maximum: {value: 0.5, fail: true}
    brief: "0 dB +/- 0.5 dB"
    revisions: []
    resolution: 0.001
    runs: [corner, grid, mc, cx, cx_mc, rcx, tuning]
  ota_gbw:
    description: OTA unity-gain bandwidth (open loop, with its load)
    display: OTA GB
    unit: MHz
    spec:
      minimum: {value: 40.0, fail: true}
    brief: ">= 40 MHz"
    revisions: []
    resolution: 0.01
    runs: [corner, grid, cx]
  supply_current:
    description: Total supply current of the block, clock running
    display: I(AVDD)
    unit: uA
    spec:
      maximum: {value: 300.0, fail: true}
    brief: "<= 300 uA"
    revisions: []
    resolution: 0.1
    runs: [corner, grid, mc, cx, cx_mc, rcx]
  noise_out:
    description: In-band output noise, differential, integrated over f0 +/- f0/(2Q)*pi/2 (noise bandwidth)
    display: Output noise
    unit: uVrms
    spec:
      maximum: {value: 200.0, fail: true}
    brief: "<= 200 uVrms"
    revisions: []
    resolution: 0.1
    runs: [corner, cx]
  thd:
    description: Total harmonic distortion at 200 mVpp differential output, tone at f0
    display: THD
    unit: dB
    spec:
      maximum: {value: -50.0, fail: true}
    brief: "<= -50 dB at 200 mVpp"
    revisions: []
    resolution: 0.1
    runs: [corner, grid, cx, rcx]
  area:
    description: Layout bounding-box area of the block
    display: Area
    unit: mm2
    spec:
      maximum: {value: 0.06, fail: true}
    brief: "<= 0.06 mm2"
    revisions: []
    resolution: 0.0001
    runs: [corner]
  f0_tuning_min:
    description: >-
      f0 at the low tuning end, f_CLK = 25 kHz over the design ratio (1 MHz), held within the f0
      error limit of 25 kHz (Q and centre gain there are held by their own rows, run kind tuning)
    display: f0 at the low tuning end
    unit: kHz
    spec:
      typical: {value: 25.0}
    # limits in force: typical -/+ the f0_error maximum (%), derived by the loader. The same bound
    # as "f0 <= 25 kHz at f_CLK 1 % below 1 MHz", now taken at the end itself, with its lower side.
    within: f0_error
    brief: "f0 tunes 25-150 kHz as f_CLK is swept"
    revisions: []
    resolution: 0.001
    runs: [tuning]
  f0_tuning_max:
    description: >-
      f0 at the high tuning end, f_CLK = 150 kHz over the design ratio (6 MHz), held within the f0
      error limit of 150 kHz (Q and centre gain there are held by their own rows, run kind tuning)
    display: f0 at the high tuning end
    unit: kHz
    spec:
      typical: {value: 150.0}
    # limits in force: typical -/+ the f0_error maximum (%), derived by the loader. The same bound
    # as "f0 >= 150 kHz at f_CLK 1 % above 6 MHz", now taken at the end itself, with its upper side.
    within: f0_error
    brief: "f0 tunes 25-150 kHz as f_CLK is swept"
    revisions: []
    resolution: 0.001
    runs: [tuning]

# How each extracted view is made and reduced (welkin.layout.pex, welkin.layout.rc_reduce): the
# only place these settings are written. Capacitance in fF, resistance in ohm.
extraction:
  cx:
    description: flat C-only extraction, every capacitor to substrate and every coupling kept
    cthresh_ff: 0
    rthresh_ohm: 0
    coupling: true
  rcx:
    description: flat R+C extraction (extresist), reduced for simulation
    cthresh_ff: 0
    rthresh_ohm: 0
    coupling: true
    extresist_tolerance: 10
    reduce:
      r_short_ohm: 10.0
      short_nets: [avss, avdd]
      series: true
      c_lump_ff: 0

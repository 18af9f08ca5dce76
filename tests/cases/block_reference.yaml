# Written by `make reference` (welkin.biquadsim.reference): long reference
# runs of the block bench; do not edit by hand.
form:
  options: .options sparse reltol=1e-4
  settle_tau: 10
  tmax: 1n
  tones_hz_targets:
  - 60000.0
  - 80000.0
  - 100000.0
  - 120000.0
  - 140000.0
  window_periods: 200
views:
  cx:
    ff_cold_high:
      commit: 33845c6558cd410f9c396764d5a6f9a89ea6f0b6
      conditions:
        lib: ff
        temperature: -40
        vdd: 1.89
      cpu_s_tf: 2547.270185
      cpu_s_thd: 2555.077549
      f0_khz: 100.011015
      gain_db: -0.022046
      i_avdd_ua: 271.036
      offset_mv: -0.197464
      q: 7.910896
      thd_db: -101.710273
    ss_hot_low:
      commit: 33845c6558cd410f9c396764d5a6f9a89ea6f0b6
      conditions:
        lib: ss
        temperature: 85
        vdd: 1.71
      cpu_s_tf: 2453.516751
      cpu_s_thd: 2459.971862
      f0_khz: 100.06574
      gain_db: -0.068743
      i_avdd_ua: 266.837
      offset_mv: -0.105326
      q: 7.88771
      thd_db: -91.695852
    tt:
      commit: 60bb801feedfdcb0bf582fe817233dbd82827f61
      conditions:
        lib: tt
        temperature: 27
        vdd: 1.8
      cpu_s_tf: 2633.601541
      cpu_s_thd: 2460.104714
      f0_khz: 100.067882
      gain_db: -0.060529
      i_avdd_ua: 270.627
      offset_mv: -0.225939
      q: 7.886719
      thd_db: -101.831874
  sch:
    ff_cold_high:
      commit: 1cf9d898fc807e5596ffdce7faba07e23e119452
      conditions:
        lib: ff
        temperature: -40
        vdd: 1.89
      f0_khz: 100.0246
      gain_db: -0.010598
      i_avdd_ua: 260.806
      offset_mv: -4.1e-05
      q: 7.890394
      thd_db: -104.419164
    ss_hot_low:
      commit: 1cf9d898fc807e5596ffdce7faba07e23e119452
      conditions:
        lib: ss
        temperature: 85
        vdd: 1.71
      f0_khz: 100.027861
      gain_db: -0.010163
      i_avdd_ua: 258.041
      offset_mv: 2.2e-05
      q: 7.900094
      thd_db: -115.710048
    tt:
      commit: 1cf9d898fc807e5596ffdce7faba07e23e119452
      conditions:
        lib: tt
        temperature: 27
        vdd: 1.8
      f0_khz: 100.034096
      gain_db: -0.009428
      i_avdd_ua: 260.926
      offset_mv: 6.0e-06
      q: 7.896216
      thd_db: -117.890881

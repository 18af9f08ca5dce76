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
      commit: e4370a16ca46395279be3ace17b436db815b7222
      conditions:
        lib: ff
        temperature: -40
        vdd: 1.89
      cpu_s_tf: 3981.107802
      cpu_s_thd: 4238.469719
      f0_khz: 99.554271
      gain_db: 0.25141
      i_avdd_ua: 271.035
      offset_mv: -0.209061
      q: 8.117781
      thd_db: -103.093008
    ss_hot_low:
      commit: e4370a16ca46395279be3ace17b436db815b7222
      conditions:
        lib: ss
        temperature: 85
        vdd: 1.71
      cpu_s_tf: 3879.644991
      cpu_s_thd: 4072.209529
      f0_khz: 99.611188
      gain_db: 0.202887
      i_avdd_ua: 266.84
      offset_mv: -0.118449
      q: 8.093097
      thd_db: -91.567094
    tt:
      commit: e4370a16ca46395279be3ace17b436db815b7222
      conditions:
        lib: tt
        temperature: 27
        vdd: 1.8
      cpu_s_tf: 3867.291948
      cpu_s_thd: 4122.949649
      f0_khz: 99.60977
      gain_db: 0.211013
      i_avdd_ua: 270.627
      offset_mv: -0.238634
      q: 8.091774
      thd_db: -100.36291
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

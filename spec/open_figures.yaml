# Every figure, view or check of the blocks not yet met or not yet run. CI prints this list at the
# end of every run (python -m welkin.open_figures); `make release` refuses while it holds a row.
# A row is closed by deleting it in the change that meets or runs what it names.
# Fields: id, block, what, view, condition, why, closes.
rows:
  - id: rcx_reference
    block: welkin_biquad
    what: long reference run (reltol 1e-4, 1 ns, 10 tau) on the R+C view, so the short form is shown accurate there too
    view: rcx
    condition: tt
    why: not run; the reduced R+C view (welkin/layout/rc_reduce.py) costs 1.5-2x the C-only view, whose reference takes about 8000 s of CPU per corner
    closes: make reference --views rcx --corners tt; its row in tests/cases/block_reference.yaml
  - id: speed_5x_8x
    block: welkin_biquad
    what: short-form block measurement >= 5x cheaper than the old windowed bench and >= 8x than a naive ngspice set-up, at equal accuracy
    view: sch, cx, rcx
    condition: tt
    why: make speedbench in one run (8 cores, CPU of the ngspice runs), the short form in one run with trtol=1 over the record only - schematic 61 s against 285 s windowed (4.7x) and 669 s naive (11.0x); C-only 161 s against 827 s (5.1x) and 1103 s (6.8x); R+C not benchmarked. The record needs trtol=1 (2.3x per period) for f0/Q at ff_cold_high; a shorter record (48 or 64 periods, tones at twice the amplitude) failed Q and gain there (docs/speed.md)
    closes: schematic >= 5x against windowed and C-only >= 8x against naive (a cheaper accurate record), and the R+C view in the benchmark
  - id: ci_30_min_2_cores
    block: welkin_biquad
    what: make test on a fresh clone pinned to 2 cores within 30 minutes, extracted block at tt and both extremes
    view: all
    condition: CI form
    why: measured 50 min 58 s on 2 cores (265 passed, 5720 s of CPU) - the characterisation 1789 s of it, and 925 s lost to the planted block faults running side by side at two ngspice threads each; the tests now run one thread per ngspice (tests/conftest.py), about 37 min expected, not measured; on 6 cores 17 min 42 s
    closes: a cheaper characterisation (about 3500 s of CPU) or the serial tests beside it, and a measured 2-core time in the README
  - id: full_run_time
    block: welkin_biquad
    what: make (full) on 8 cores within 60 minutes with the extracted view at the five corners, measured and stated for 8 and 2 cores
    view: all
    condition: full
    why: the full run of this session ran in parts (the layout changed under it); its last part took 37 min 42 s wall on 8 cores with a long reference run beside it (15,640 s of CPU, 200 of its 220 jobs); the whole plan is about 22,700 s of CPU by the runner's cost table, so about 47 min on 8 idle cores and about 3 h on 2, not measured in one piece
    closes: one uninterrupted make on 8 cores and one on 2 cores, times in the README
  - id: short_thd_resolution
    block: welkin_biquad
    what: THD of the short form within 1 dB of the long reference
    view: sch, cx
    condition: tt and both extremes
    why: the reference reads -118 / -116 / -104 dB on the schematic (tt / ss_hot_low / ff_cold_high), -100 / -92 / -103 dB on the C-only view; the short form reads -71 to -78 dB, a bound 21 dB or more inside the -50 dB limit. Its THD window runs at ngspice's default trtol (residual 22 uV rms against 0.24 uV in the trtol=1 record); trtol=1 over the window too gave -88 / -102 / -80 dB on the schematic at +30 % CPU, the rest being the identified model's error on the kick's transient (docs/speed.md)
    closes: a THD window that resolves the reference within 1 dB inside the speed budget
  - id: pex_vs_schematic_gap
    block: welkin_biquad
    what: extracted minus schematic within THD 3 dB (f0 0.2 %, Q 1 % and gain 0.1 dB are met at the short corners)
    view: cx
    condition: every extracted condition
    why: after the array's track order and trims (docs/layout_notes.md) f0 +0.033/+0.032/-0.008 %, Q -0.17/-0.21/+0.30 %, gain -0.058/-0.064/+0.004 dB at tt/ss_hot_low/ff_cold_high (short form); THD by the long reference reads -101.5/-91.7 dB on the C-only view against -117.9/-115.7 dB on the schematic (tt/ss_hot_low), 16-24 dB more distortion, far inside the -50 dB limit and not set by the capacitors (a candidate, the drain junction area of the extracted switches); the short form's THD is a bound and cannot resolve it
    closes: the distortion mechanism of the extracted view found and fixed, or THD resolved by the short form and held within 3 dB
  - id: full_run_datasheet
    block: welkin_biquad
    what: datasheet from a full run of the released commit (all 45 conditions, 20 MC samples, full-form noise, extracted view at the five corners)
    view: sch, cx
    condition: full
    why: the committed datasheet is summarised from a partial run, made before the spec check held each view in its own table and before the tuning rows were measured at f_CLK = 1 and 6 MHz themselves (its tuning rows are the old 1 % beyond-the-end form)
    closes: make on the release commit
  - id: cace_flow
    block: welkin_biquad
    what: the spec file run by CACE itself for f0, Q, gain, GB, current, THD
    view: sch
    condition: tt and both extremes
    why: CACE 2.13 refuses the file (no tool per parameter); benches are not xschem testbenches
    closes: issue on xschem schematics and CACE
  - id: ota_compaction
    block: welkin_biquad
    what: OTA cells compacted (mostly empty routing inside their guard rings) and the area freed reported; the block's area margin is 0.001 mm2 (0.0590 of 0.06)
    view: layout
    condition: '-'
    why: not done
    closes: a smaller OTA layout, DRC/LVS clean, with its extracted figures, and the area in the datasheet
  - id: rcx_coupling_double_count
    block: welkin_biquad
    what: an R+C view that carries each extracted capacitor once
    view: rcx
    condition: '-'
    why: Magic's extresist (8.3.629) adds the coupling of every net it splits into resistor sub-nodes to that net's capacitance to avss as well, and ext2spice keeps the coupling capacitor; the R+C view carries 12.34 pF against 7.08 pF in the C-only view, the excess on avss (docs/layout_notes.md), so its figures (runner, rcx_*) are pessimistic
    closes: an R+C netlist whose split nets carry the C-only view's capacitance to avss (or a Magic that does not double count), checked against the C-only view on the block bench

# welkin-biquad

```sh
make            # set up (venv from requirements.txt) and run the main job: characterise the block, write its datasheet
make test       # set up and run the tests (what CI runs, short form of every bench)
```

Both need `PDK_ROOT` pointing at a folder holding `sky130A`, and ngspice, xschem, Magic, netgen,
KLayout and OpenVAF on PATH.

A clock-tuned, fully differential switched-capacitor bandpass biquad on SKY130 (sky130A):
f0 = f_CLK/40 = 100 kHz at 4 MHz, Q = 8, 0 dB centre gain.

## Layout of the repository
| folder | view |
|---|---|
| `spec/` | the specification (CACE 5.x datasheet YAML), the only place limits are written |
| `design/` | the design file written by the hand analysis (capacitor units, OTA targets, switch sizes) |
| `welkin/` | Python: spec loader, hand analysis (`analysis/`), bench runner, post-processing (`post/`) |
| `netlist/` | cell netlists (SPICE, sky130 devices only) |
| `bench/` | ngspice benches, one per figure |
| `xschem/` | symbols and schematics |
| `layout/` | Magic Tcl layout generators |
| `verif/` | DRC / LVS / extraction scripts |
| `docs/` | generated reports and the datasheet |
| `tests/` | pytest; `cases/` inputs we wrote, `fixtures/` inputs from elsewhere |

All generated output (netlists, waveforms, GDS, extraction, logs) goes to `build/` (git-ignored).

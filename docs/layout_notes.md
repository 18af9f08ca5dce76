# Layout notes: capacitor arrays

## How to run
```sh
PYTHONPATH=. .venv/bin/python -m welkin.layout.caparray     # build/layout/*.mag, *.gds, caparray_area.json
PYTHONPATH=. .venv/bin/python -m pytest -q tests/test_layout_caps.py   # ~20 s on 2 cores
```
- `welkin/layout/caparray.py` reads `design/welkin_biquad_design.yaml` (`cap_unit.w_um/l_um`,
  `caps.*`), decides the placement and writes `build/layout/caparray_params.tcl`, then runs
  `layout/welkin_caparray.tcl` in batch Magic (`-dnull -noconsole`, the kit's magicrc) in `build/layout/`.
- `welkin/layout/verify.py`: full-deck DRC through `verif/drc.tcl` (`drc style drc(full)`,
  `drc list count total`, `drc listall why`; never `drc count`), and extraction (`ext2spice lvs`) with
  MiM units counted per (top, bottom) net pair.

## Cells
- `welkin_capunit`: one `sky130_fd_pr__cap_mim_m3_1` from the kit's generator
  (`magic::gencell`, `w`/`l` from the design file), renamed so the name is stable. Pin 1 / top plate
  is capm+met4, bottom plate met3 with the generator's via3 strip up to met4 on the right.
- `welkin_caparray_int1`: c_in, c_q, c_21, c_a (both halves); `welkin_caparray_int2`: c_12, c_b.
- Ports (met3 labels at the left end of each bus): `<cap>_<p|n>_top`, `<cap>_<p|n>_bot`, `dummy`.
  Instance names `u_<cap>_<p|n>_<col>_<row>` (ring included, 1-based), `u_dummy_...` for dummies.

## Placement
Inner grid of column pairs mirrored about the centre; column pairs alternate p / n half from the
centre outwards (halves interleaved). Each cap half's units go in point-mirrored pairs, so an even
half has its centroid exactly at the centre; an odd count leaves one unit per half, and X_p / X_n of
it share one mirror pair in the central columns (the pair's common centroid is exact, each half is
off by <= 1/2 pitch across). Small caps sit in the central rows, the integrating cap around them.
Spare cells fall at the outer rows and join the dummy ring. One full ring of dummy units surrounds
the grid; dummies have top and bottom plates shorted and their met3 merged: one net, port `dummy`
(tie it to a quiet supply, e.g. avss, at the top level).

## Routing and spacings
- Units on their own met3 plates, 1.2 um apart in rows (capm.11: capm >= 1.34 um from unrelated
  met3, with the 0.2 um plate enclosure and a 0.06 um margin). Plates are not shared between caps.
- Vertical met4 tracks in the channel between columns (0.4 um wide, 0.3 um apart), one per net met
  there. Bottom plates: met3 plate extension -> via3 on the track. Top plates: met4 stub out of the
  plate, down to met3 only 1.34 um clear of the capm, met3 to the track, via3 up.
- Tracks end on met3 buses: top-plate nets above the array, bottom-plate nets below (0.5 um wide).
- Column pitch grows with the number of tracks in the channel (w + 3.46 + 0.7 per track).

## Figures (design file of this run: unit 8 x 8 um, c_in 1, c_q 1, c_21 8, c_a 51, c_12 7, c_b 45)
| cell | inner grid | DRC (Magic full) | KLayout mr | bbox area |
|---|---|---|---|---|
| welkin_capunit | 1 | 0 | - | - |
| welkin_caparray_int1 | 8 x 16 (+ring) | 0 | 0 | 26 508 um2 |
| welkin_caparray_int2 | 12 x 9 (+ring) | 0 | 0 | 21 569 um2 |

Total capacitor arrays: 48 077 um2 = 0.048 mm2 of the 0.06 mm2 block budget. The unit capm area
(226 units x 64 um2 = 0.0145 mm2) is 30 % of it; the dummies (about 1/3 of the cells), channels and
buses make up the rest. Planted fault (row gap cut by 0.3 um, build/layout/fault_spacing/):
Magic reports capm.11 (and capm.2a) errors on both arrays; the test fails unless it does.

## Missing
- Routing from the buses to the switches/OTAs, summing-node shielding, and the top-level placement.
- LVS against the xschem netlist: the arrays carry shorted dummy MiMs (net `dummy`), which the
  schematic must model (or the LVS setup must ignore) to match.
- Area: the two arrays could share one dummy ring (one array, two sections) to save area.

"""Capacitor array: placement, Magic full-deck DRC, extracted unit counts, planted faults, area.

Everything is generated under build/layout/ (faults and the extra-unit design copy in sub-folders).
"""
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET

import pytest
import yaml

from welkin import kit, spec
from welkin.layout import caparray as ca
from welkin.layout import verify as v

BUILD = ca.OUT_DIR
UNIT = ca.UNIT


def _cells(plans):
    return [p["cell"] for p in plans.values()]


@pytest.fixture(scope="module")
def design():
    return ca.load_design()


@pytest.fixture(scope="module")
def plans():
    return ca.build(BUILD)


def _half_counts(grid):
    out = {}
    for n in grid.values():
        out[n] = out.get(n, 0) + 1
    return out


def test_placement_counts_and_centroid(design):
    for name, p in ca.plan(design).items():
        C, R = p["ncols"], p["nrows"]
        got = _half_counts(p["grid"])
        for c in ca.ARRAYS[name]:
            for h in "pn":
                assert got[f"{c}_{h}"] == design["caps"][c], (name, c, h)
        assert len(p["grid"]) == C * R
        cen = ca.centroids(C, R, p["grid"])
        for c in ca.ARRAYS[name]:
            n = design["caps"][c]
            (px, py), (nx, ny) = cen[f"{c}_p"], cen[f"{c}_n"]
            # the differential pair's common centroid is exact
            assert abs(px + nx) < 1e-9 and abs(py + ny) < 1e-9, (name, c, cen[f"{c}_p"])
            if n % 2 == 0:  # even halves are paired about the centre exactly
                assert max(abs(px), abs(py)) < 1e-9, (name, c, px, py)
            else:  # odd: only the one unpaired unit is off, so by at most half the array / count
                assert abs(px) <= (C - 1) / 2 / n + 1e-9 and abs(py) <= (R - 1) / 2 / n + 1e-9, \
                    (name, c, px, py)


def test_drawn_centroids_point_symmetric(design):
    """Same check on the drawn unit positions (um): runs and channels make the pitch uneven, the
    layout must stay point symmetric about the array centre."""
    cu = design["cap_unit"]
    for name, p in ca.plan(design).items():
        g = ca.geometry(p, cu["w_um"], cu["l_um"])
        pos = {}
        for inst, x, y in g["units"]:
            net = re.match(r"u_(.+)_\d+_\d+$", inst).group(1)
            pos.setdefault(net, []).append((x + cu["w_um"] / 2, y + cu["l_um"] / 2))
        allp = [q for qs in pos.values() for q in qs]
        xc = (min(q[0] for q in allp) + max(q[0] for q in allp)) / 2
        yc = (min(q[1] for q in allp) + max(q[1] for q in allp)) / 2
        cen = {n: (sum(q[0] for q in qs) / len(qs) - xc, sum(q[1] for q in qs) / len(qs) - yc)
               for n, qs in pos.items()}
        for c in ca.ARRAYS[name]:
            (px, py), (nx, ny) = cen[f"{c}_p"], cen[f"{c}_n"]
            assert abs(px + nx) < 0.01 and abs(py + ny) < 0.01, (c, cen[f"{c}_p"], cen[f"{c}_n"])
            if design["caps"][c] % 2 == 0:
                assert max(abs(px), abs(py)) < 0.01, (c, px, py)


def test_placement_interleaves_halves(design):
    """Both halves sit on both sides of the centre; the big caps alternate p/n column by column."""
    for p in ca.plan(design).values():
        C = p["ncols"]
        for h in "pn":
            cols = {c for (c, r), n in p["grid"].items() if n.endswith(f"_{h}")}
            assert min(cols) < C / 2 <= max(cols)
        big = max(p["counts"], key=p["counts"].get)
        major = []  # the half holding most of each column's units of the biggest cap
        for c in range(C):
            k = {h: sum(1 for r in range(p["nrows"]) if p["grid"][(c, r)] == f"{big}_{h}") for h in "pn"}
            if max(k.values()) > p["nrows"] // 2:
                major.append(max(k, key=k.get))
        assert any(a != b for a, b in zip(major, major[1:])), major
        assert major.count("p") >= 2 and major.count("n") >= 2, major


def test_no_top_plate_track_beside_another_bottom(design):
    """In a channel, one half's top-plate track never runs beside another half's bottom-plate
    track (every second run of a side has its tracks the other way round). Planted: those runs'
    tracks put back the first way (top-plate track nearer the column), which the check must find."""
    cu = design["cap_unit"]
    for p in ca.plan(design).values():
        g = ca.geometry(p, cu["w_um"], cu["l_um"])
        assert ca.tracks_beside(g["tracks"]) == []
        planted = [dict(t) for t in g["tracks"]]
        runs: dict = {}
        for t in planted:
            if t["flip"] and t["kind"] in ("top", "bot") and not t["trim"]:
                runs.setdefault(t["run"], {})[t["kind"]] = t
        assert runs, "no run has its tracks the other way round"
        for tb in runs.values():
            tb["top"]["x"], tb["bot"]["x"] = tb["bot"]["x"], tb["top"]["x"]
        assert ca.tracks_beside(planted), "un-alternated tracks not found"


def test_drc_clean_full_deck(plans):
    res = v.drc([UNIT] + _cells(plans), BUILD)
    for cell, r in res.items():
        assert v.drc_clean(r), f"{cell}: {r}"


def test_klayout_drc_second_opinion(plans):
    assert shutil.which("klayout"), "klayout not on PATH"
    deck = kit.kit_file("libs.tech/klayout/drc/sky130A_mr.drc")
    for cell in _cells(plans):
        rep = BUILD / f"{cell}.lyrdb"
        subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={BUILD / cell}.gds",
                        "-rd", f"top_cell={cell}", "-rd", f"report={rep}", "-rd", "feol=true",
                        "-rd", "beol=true", "-rd", "offgrid=true"],
                       check=True, capture_output=True)
        items = ET.parse(rep).getroot().find("items")
        assert items is not None and len(items) == 0, f"{cell}: {len(items)} KLayout DRC items"


def _check_units(plans, design, out_dir):
    spices = v.extract(_cells(plans), out_dir)
    for name, p in plans.items():
        ports, units = v.mim_units(spices[p["cell"]], p["cell"])
        mag = (out_dir / f"{p['cell']}.mag").read_text()
        for c in ca.ARRAYS[name]:
            for h in "pn":
                n = f"{c}_{h}"
                assert {f"{n}_top", f"{n}_bot"} <= set(ports), (p["cell"], n)
                # extracted: units wired between this cap's own top and bottom ports
                assert units[(f"{n}_top", f"{n}_bot")] == design["caps"][c], (p["cell"], n, units)
                # drawn: unit instances named after the cap in the .mag
                assert len(re.findall(rf"^use {UNIT}\s+u_{n}_\d+_\d+$", mag, re.M)) == design["caps"][c]
        assert "dummy" in ports
        wired = sum(k for (t, b), k in units.items() if (t, b) != ("dummy", "dummy"))
        assert wired == 2 * sum(design["caps"][c] for c in ca.ARRAYS[name])  # nothing stray


def test_extracted_units_match_design(plans, design):
    _check_units(plans, design, BUILD)


def test_extra_unit_in_design_shows_in_layout(design):
    """One more unit of each cap in a design copy appears as one more unit in the layout; the
    build replaces only its own cells in the folder."""
    out = BUILD / "extra_unit"
    out.mkdir(parents=True, exist_ok=True)
    foreign = out / "welkin_not_ours.mag"
    foreign.write_text("magic\n")
    d2 = yaml.safe_load(ca.DESIGN_FILE.read_text())
    for c in d2["caps"]:
        d2["caps"][c] += 1
    f = out / "design_extra_unit.yaml"
    f.write_text(yaml.safe_dump(d2))
    plans2 = ca.build(out, design_file=f, gds=False)
    assert foreign.exists(), "build() deleted a cell that is not its own"
    _check_units(plans2, ca.load_design(f), out)
    res = v.drc(_cells(plans2), out)
    for cell, r in res.items():
        assert v.drc_clean(r), f"{cell} (extra unit): {r}"


def test_planted_spacing_fault_fails_drc():
    """The same array with the column gaps cut by 0.3 um must fail DRC (capm.11)."""
    out = BUILD / "fault_spacing"
    plans_f = ca.build(out, gap_cut_um=0.3, gds=False)
    res = v.drc(_cells(plans_f), out)
    for cell, r in res.items():
        assert r["total"] > 0, cell
        assert any("capm.11" in w for w in r["why"]), (cell, r["why"])


def test_area_within_block_budget(plans):
    """The arrays may take at most ARRAY_AREA_SHARE of the block's area limit: the OTAs, clock
    generator, switches and routing need the rest."""
    lim = spec.load()["area"]
    assert lim.unit == "mm2"
    total_mm2 = sum(p["area_um2"] for p in plans.values()) * 1e-6
    assert total_mm2 > 0
    assert lim.check(total_mm2), f"capacitor arrays {total_mm2:.4f} mm2 vs limit {lim.maximum}"
    assert total_mm2 <= ca.ARRAY_AREA_SHARE * lim.maximum, \
        f"capacitor arrays {total_mm2:.4f} mm2 > {ca.ARRAY_AREA_SHARE} x {lim.maximum} mm2"

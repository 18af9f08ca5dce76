"""OTA and bias layouts: full-deck DRC, LVS against the evaluated netlists, guard-ring check, and
the planted faults (each must be caught): guard-ring segment deleted, input-pair device
mis-sized (property error), input net opened (mismatch). All faults live in copies under build/."""
from pathlib import Path

import pytest

from welkin.layout import guardring, ota_layout as ol
from welkin.layout.verify import drc, drc_clean

BUILD = ol.ROOT / "build" / "layout"


@pytest.fixture(scope="module", params=["welkin_bias", "welkin_ota"])
def built(request):
    cell = request.param
    info = ol.build(cell, ol.OUT_DIR)
    return cell, Path(info["dir"]), info


def test_drc_clean(built):
    cell, d, _ = built
    r = drc([cell], d)[cell]
    assert drc_clean(r), r


def test_lvs_clean(built):
    cell, d, _ = built
    r = ol.lvs_netgen(cell, d)
    assert r["match"], r["report"]


def test_guard_ring_closed(built):
    cell, d, _ = built
    r = guardring.check_ring(cell, d)
    assert r["ok"], r


def test_sizes_follow_design_file(built):
    # the layout's finger widths times counts give back the netlist's W x m (no retyped numbers)
    cell, _, _ = built
    devs = ol.devices(cell)
    mos = {name: dv for name, dv in devs.items() if dv["kind"] in ("n", "p")}
    # both polarities are in each cell: a device list that lost its transistors would check nothing
    assert {dv["kind"] for dv in mos.values()} == {"n", "p"}, devs
    for name, dv in mos.items():
        n, w = ol.fingers(dv)
        assert abs(n * ol.sn(w) - dv["w"] * dv["m"]) <= 0.005 * dv["w"] * dv["m"], name


def test_fault_ring_gap_caught():
    d = BUILD / "ota_fault_ring"
    ol.build("welkin_ota", d, ring_gap_um=1.0, gds=False)
    r = guardring.check_ring("welkin_ota", d)
    assert not r["ok"] and r["p"].startswith("open"), r


def test_fault_ring_missing_caught():
    # no p+ tap at all: every psubdiff removed from the flat view of a copy
    d = BUILD / "ota_fault_noring"
    ol.build("welkin_bias", d, gds=False)
    rects = guardring.read_mag(guardring.flatten("welkin_bias", d))
    rects = {k: v for k, v in rects.items() if not k.startswith("psubdiff")}
    ok, msg = guardring.ring_encloses(rects, *guardring.RING_LAYERS["p"][:1],
                                      guardring.DEVICE_LAYERS["p"])
    assert not ok and "no" in msg


def test_fault_missized_pair_caught():
    d = BUILD / "ota_fault_size"
    ol.build("welkin_ota", d, size_scale={"XMin1": 1.1}, gds=False)
    r = ol.lvs_netgen("welkin_ota", d)
    assert not r["match"] and r["property_errors"], r["report"]


def test_fault_open_input_caught():
    d = BUILD / "ota_fault_open"
    ol.build("welkin_ota", d, open_net="inp", gds=False)
    r = ol.lvs_netgen("welkin_ota", d)
    assert not r["match"] and r["mismatch"], r["report"]

"""Reduction of the R+C extraction (welkin.layout.rc_reduce) on a small synthetic netlist written
like Magic's extresist output (split nodes net.nN / net.tN, sub-ohm pieces, stubs, sub-fF
couplings), its reduced and unreduced forms compared analytically (AC node voltages of the R+C
network, welkin.layout.rc_reduce.ac_transfer) and by the capacitance of every net.

Planted faults, each written as a copy under build/tests/rc_reduce/ and caught by the same check
as the good reduction passes: the summing node's couplings lumped to ground (the reduction run
without its kept nets), a series merge that loses the removed node's capacitors, a short that
merges two ports. On the block's own R+C view: the kept nets are the four summing nodes and the
eight clock lines, and the reduction the bench uses keeps LVS and every net's capacitance.
What the reduction costs in the block's figures is measured on the block bench (the table in
welkin/layout/rc_reduce.py's docstring).
"""
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from welkin.layout import rc_reduce as rr
from welkin.paths import BUILD

OUT = BUILD / "tests" / "rc_reduce"

# in: a signal line to a device terminal; clk: a clock line through 1.75 kohm of gate line to a
# gate; s: a summing node split over a small mesh, coupled to the clock line and the input line by
# sub-fF capacitors; out: an output with a sub-fF coupling from a stub of the input line.
SYN = """* synthetic R+C extraction
.subckt syn in clk s out avss
X1 s.t1 clk.t1 in.t1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 out s.t2 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 in.t1 clk.t1 s.t1 avss sky130_fd_pr__pfet_01v8 w=2 l=0.15
R1 in in.n1 0.4
R2 in.n1 in.n2 3
R3 in.n2 in.t1 250
R4 in.n2 in.n3 20
R5 clk clk.n1 0.8
R6 clk.n1 clk.n2 2.5
R7 clk.n2 clk.n3 877
R12 clk.n3 clk.t1 877
R8 s s.n1 2
R9 s.n1 s.t1 40
R10 s.n1 s.t2 5
R11 out out.n1 1
C1 in.n1 avss 5f
C2 in.n2 avss 3f
C3 in.n3 avss 1f
C4 in.t1 avss 2f
C5 clk.n1 avss 4f
C6 clk.t1 avss 1f
C7 s.n1 avss 20f
C8 s.t1 avss 10f
C9 s.t2 avss 10f
C10 clk.n2 s.n1 0.5f
C11 s.t1 in.n2 0.3f
C12 out.n1 avss 50f
C13 in.n3 out.n1 0.2f
C14 in out 0
C15 clk.n1 clk.n2 0.1f
C16 clk.n3 avss 10f
.ends
"""
KEEP = {"s", "clk"}                     # the summing node and the clock line
GOOD = dict(r_short=10, series=True, c_lump=1e-15, keep=KEEP)
FREQS = (1e6, 1e8, 1e9)                 # up to the clock edges' content (0.5 ns edges)
# (driven port, device, pin index): what reaches a device terminal from a driven net
PATHS = [("in", "X1", 2), ("clk", "X1", 1), ("clk", "X1", 0), ("in", "X1", 0), ("clk", "X2", 1)]
TOL = 1e-3                              # relative, or of the drive where the transfer is below it


def _write(name: str, text: str) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    p = OUT / name
    p.write_text(text)
    return p


def transfer_error(full: str, reduced: str) -> float:
    """Largest error over PATHS and FREQS of the reduced network's transfer against the full one's,
    relative to the full one's (or to the drive where that is below TOL)."""
    a, b = rr.parse(full), rr.parse(reduced)
    err = 0.0
    for port, dev, pin in PATHS:
        na = a.dev_nodes(next(d for d in a.devs if d[0] == dev))[pin]
        nb = b.dev_nodes(next(d for d in b.devs if d[0] == dev))[pin]
        drive = {port: 1.0}             # the other ports float, as the summing node does
        ha = rr.ac_transfer(a, drive, [na], FREQS)[:, 0]
        hb = rr.ac_transfer(b, drive, [nb], FREQS)[:, 0]
        err = max(err, float(np.max(np.abs(hb - ha) / np.maximum(np.abs(ha), TOL))))
    return err


def capacitance_error(full: str, reduced: str) -> float:
    """Largest change of any net's total capacitance, relative."""
    ca, cb = rr.net_capacitance(rr.parse(full)), rr.net_capacitance(rr.parse(reduced))
    return max(abs(cb.get(k, 0.0) - v) / v for k, v in ca.items())


@pytest.fixture(scope="module")
def good():
    text, st = rr.reduce(SYN, **GOOD)
    _write("syn.spice", SYN)
    _write("syn.reduced.spice", text)
    return text, st


def test_parse_render_keeps_elements():
    nl = rr.parse(SYN)
    assert nl.ports == ["in", "clk", "s", "out", "avss"]
    assert (len(nl.rs), len(nl.cs), len(nl.devs)) == (12, 16, 3)
    back = rr.parse(rr.render(nl))
    assert [c[:3] for c in back.cs] == [c[:3] for c in nl.cs]
    assert [c[3] for c in back.cs] == pytest.approx([c[3] for c in nl.cs], rel=1e-7)
    assert rr.value("2meg") == 2e6 and rr.value("0.5f") == pytest.approx(5e-16)
    # planted: an element the reduction does not know is refused, not dropped
    p = _write("syn.fault_unknown_element.spice", SYN.replace(".ends", "V1 in avss 0\n.ends"))
    with pytest.raises(ValueError, match="V1"):
        rr.parse(p.read_text())


def coupled_pairs(text: str) -> set[frozenset]:
    return {frozenset((a.split(".")[0], b.split(".")[0])) for _, a, b, _ in rr.parse(text).cs}


def test_reduction_removes_nodes(good):
    text, st = good
    assert st["after"]["nodes"] < st["before"]["nodes"] - 5
    assert st["after"]["r"] < st["before"]["r"]
    nl = rr.parse(text)
    # the 2 x 877 ohm gate line (one resistor now) and the 250 ohm input piece stay
    assert sorted(round(v) for *_, v in nl.rs if v > 100) == [250, 1754]
    # kept couplings stay couplings; 0.2 fF off the kept nets is lumped
    assert {frozenset(("clk", "s")), frozenset(("s", "in"))} <= coupled_pairs(text)
    assert frozenset(("in", "out")) not in coupled_pairs(text)
    # planted: without its kept nets the reduction lumps them, and the same check sees it
    bad, _ = rr.reduce(SYN, **{**GOOD, "keep": set()})
    assert not {frozenset(("clk", "s")), frozenset(("s", "in"))} & coupled_pairs(bad)


def test_reduced_network_matches(good):
    text, _ = good
    assert transfer_error(SYN, text) < TOL
    assert capacitance_error(SYN, text) < 1e-6


def test_planted_summing_coupling_lumped_is_caught():
    bad, _ = rr.reduce(SYN, **{**GOOD, "keep": set()})
    _write("syn.fault_lumped_s.spice", bad)
    assert capacitance_error(SYN, bad) < 1e-6   # every net keeps its capacitance ...
    assert transfer_error(SYN, bad) > 10 * TOL  # ... but the clock no longer reaches s


def test_planted_series_merge_losing_caps_is_caught(monkeypatch):
    real = rr.merge_series

    def lossy(nl):
        # the fault: the capacitors of the nodes it may remove are dropped, not moved
        pin = nl.pinned()
        return real(replace(nl, cs=[c for c in nl.cs if c[1] in pin and c[2] in pin]))
    monkeypatch.setattr(rr, "merge_series", lossy)
    bad, _ = rr.reduce(SYN, **GOOD)
    _write("syn.fault_lossy_series.spice", bad)
    assert capacitance_error(SYN, bad) > 0.1
    assert transfer_error(SYN, bad) > 10 * TOL


def unconnected_ports(text: str) -> list[str]:
    nl = rr.parse(text)
    used = {n for _, a, b, _ in nl.rs + nl.cs for n in (a, b)}
    used |= {n for d in nl.devs for n in nl.dev_nodes(d)}
    return [p for p in nl.ports if p not in used]


def test_ports_never_shorted_together(monkeypatch):
    """Two ports joined by 0.1 ohm stay two nodes: a port merged into another would leave the
    bench's pin unconnected. Planted: the short run as if there were no ports."""
    text = SYN.replace("R11 out out.n1 1", "R11 out out.n1 1\nR13 out.n1 s 0.1")
    _write("syn.port_bridge.spice", text)
    assert unconnected_ports(text) == []
    assert unconnected_ports(rr.reduce(text, **GOOD)[0]) == []
    real = rr.short_small

    def portless(nl, r_max, nets=()):
        return replace(real(replace(nl, ports=[]), r_max, nets), ports=nl.ports)
    monkeypatch.setattr(rr, "short_small", portless)
    bad, _ = rr.reduce(text, **GOOD)
    _write("syn.fault_port_short.spice", bad)
    assert unconnected_ports(bad) == ["out"]


def test_series_chain_is_one_resistor(monkeypatch):
    chain = ("* chain\n.subckt ch a b avss\nX1 a b avss avss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
             "R1 a a.n1 100\nR2 a.n1 a.n2 300\nR3 a.n2 b 600\nC1 a.n1 avss 4f\n"
             "C2 a.n2 avss 10f\n.ends\n")
    nl = rr.parse(rr.reduce(chain, series=True, keep=set())[0])
    assert [(a, b, v) for _, a, b, v in nl.rs] == [("a", "b", pytest.approx(1000))]
    caps = {frozenset((a, b)): v for _, a, b, v in nl.cs}
    # a.n1 (100 | 900 ohm): 90 % of 4 fF to a; a.n2 (400 | 600 ohm): 40 % of 10 fF to b
    assert caps[frozenset(("a", "avss"))] == pytest.approx(0.9 * 4e-15 + 0.6 * 10e-15)
    assert caps[frozenset(("b", "avss"))] == pytest.approx(0.1 * 4e-15 + 0.4 * 10e-15)
    # planted: a merge that drops the removed nodes' capacitors fails the same check
    real = rr.merge_series
    monkeypatch.setattr(rr, "merge_series", lambda nl: real(replace(nl, cs=[])))
    nl = rr.parse(rr.reduce(chain, series=True, keep=set())[0])
    assert frozenset(("a", "avss")) not in {frozenset((a, b)) for _, a, b, _ in nl.cs}


# ---- the block's own R+C view ---------------------------------------------------------------

@pytest.fixture(scope="module")
def block_rcx():
    """The block's R+C extraction (welkin.layout.pex), copied under build/tests/rc_reduce/ so a
    re-extraction during the run does not change it under the test."""
    from welkin.biquadsim import pex as spex
    from welkin.layout import pex as lpex
    src = lpex.OUT_DIR / lpex.VIEWS["rcx"]
    if not src.exists():
        spex.dut_netlist("rcx", extract=True, reduce=False)
    return _write("block.rcx.spice", src.read_text()).read_text()


def clock_to_summing_error(full: str, reduced: str) -> float:
    """Largest error of what reaches the summing nodes' device terminals from each clock line
    (driven at its own net-named node), R+C elements alone, 10 MHz to 1 GHz; relative, or of
    1e-3 of the clock where the transfer is smaller."""
    keep = rr.protected_nets(full)
    a, b = rr.parse(full), rr.parse(reduced)
    net = rr.fold(a)
    summing = {n for n in keep if "phi" not in n}
    probes = [(d[0], i) for d in a.devs for i, n in enumerate(a.dev_nodes(d)) if net[n] in summing]
    devs = [{d[0]: d for d in x.devs} for x in (a, b)]
    at = lambda k, dev, i: (a, b)[k].dev_nodes(devs[k][dev])[i]  # noqa: E731
    err = 0.0
    for clk in sorted(keep - summing):
        h = [rr.ac_transfer((a, b)[k], {clk: 1.0}, [at(k, *p) for p in probes], (1e7, 1e8, 1e9))
             for k in (0, 1)]
        err = max(err, float(np.max(np.abs(h[1] - h[0]) / np.maximum(np.abs(h[0]), 1e-3))))
    return err


def test_block_kept_nets_are_summing_nodes_and_clock_lines(block_rcx):
    from welkin.layout import pex as lpex
    keep = rr.protected_nets(block_rcx)
    p = _write("block.rcx.folded.spice", rr.render(rr.rename(
        rr.parse(block_rcx), {k: v for k, v in rr.fold(rr.parse(block_rcx)).items() if k != v})))
    s = lpex.branch_caps(p)["summing_nodes"]
    assert {n for n in keep if "phi" not in n} == set(s["int1"] + s["int2"]) and len(s["int1"]) == 2
    clocks = sorted(n for n in keep if "phi" in n)
    assert len(clocks) == 8 and sum(n.endswith("_b") for n in clocks) == 4, clocks
    # planted: the transmission gates' pfets taken out of a copy: their clock lines are not found
    nl = rr.parse(block_rcx)
    no_p = _write("block.rcx.fault_no_tg_pfets.spice", rr.render(replace(
        nl, devs=[d for d in nl.devs if not ("sky130_fd_pr__pfet_01v8" in d and any(
            t.split(".")[0].endswith("_b") for t in nl.dev_nodes(d)))])))
    assert len({n for n in rr.protected_nets(no_p.read_text()) if "phi" in n}) < 8


def test_block_reduction_keeps_lvs_and_capacitance(block_rcx):
    """The reduction the bench uses (rc_reduce.SIM): same devices and nets (LVS with parasitics
    stripped), every net's capacitance, every port connected, far fewer nodes, and what the clock
    lines couple into the summing nodes within 2 %. Planted, caught by that last check: sub-fF
    couplings lumped off the kept nets (measured on the block bench: Q 0.33 % off the unreduced
    view, outside its 0.3 %; rc_reduce's docstring), and lumped on the kept nets too."""
    from welkin.layout import pex as lpex
    text, st = rr.reduce(block_rcx, **rr.SIM)
    p = _write("block.rcx.reduced.spice", text)
    r = lpex.lvs_views({"rcx": p}, out=OUT)["rcx"]
    assert r["pass"], r["final"]
    assert capacitance_error(block_rcx, text) < 1e-6
    assert unconnected_ports(text) == []
    assert st["after"]["nodes"] < st["before"]["nodes"] / 4
    assert clock_to_summing_error(block_rcx, text) < 0.02
    for name, kw in (("fault_lumped", {"c_lump": 1e-15}),
                     ("fault_lumped_kept", {"c_lump": 1e-15, "keep": set()})):
        bad, _ = rr.reduce(block_rcx, **{**rr.SIM, **kw})
        _write(f"block.rcx.{name}.spice", bad)
        assert clock_to_summing_error(block_rcx, bad) > 0.04, name

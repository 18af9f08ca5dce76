"""Reduction of the flat R+C extraction of the block for simulation.

Magic's R+C view (welkin.layout.pex, `extresist`) splits nets into many nodes joined by resistors,
most of them a few ohms on wide metal, and lists thousands of sub-fF couplings: 7.4x the C-only
view's transient cost measured below. The functions here rewrite that netlist text into a smaller
one:

  short_small(nl, r_max)         short every resistor below r_max (its two nodes become one)
  merge_series(nl)               remove internal nodes that only join two resistors (one resistor
                                 of the summed value) or end one (a stub): their capacitors go to
                                 the two ends in inverse proportion to the resistance on each side
  lump_couplings(nl, c_max, keep, ground)
                                 a coupling below c_max becomes one capacitor to ground at each of
                                 its nodes (each node keeps its total capacitance), unless either
                                 node is on a kept net (summing nodes, clock lines)
  merge_parallel_caps(nl)        capacitors on the same node pair summed; zero and self caps dropped
  reduce(text, ...)              all of them in that order; returns (text, stats)
  protected_nets(text)           the nets whose couplings are kept: the integrators' summing nodes
                                 (welkin.layout.pex.branch_caps) and the transmission gates' gate
                                 nets (the clock lines phi1/phi2(d) and their _b)

Ports and device terminals are never removed (a shorted device terminal is renamed onto the kept
node), no two ports are merged, every net keeps its total capacitance (net_capacitance).

Measured (block bench welkin.biquadsim.block, short form, one ngspice thread each, CPU s of the
run on a machine shared with 6-10 other runs; errors against the unreduced R+C view of the same
extraction, the mean of its runs in 3 element orders at tt, 2 at ff_cold_high, 1 at ss_hot_low;
"rails": every resistor of avss and avdd shorted; "lump": couplings below 1 fF off the kept nets
to ground; nodes / R / C after the reduction):

 | reduction             | nodes/R/C      | CPU tt  | tt: f0, Q, gain (dB) | ff: f0, Q, gain (dB)  |
 |---|---|---|---|---|
 | none                  | 3612/4455/4773 | 1396    | 99.600k 8.075 +0.160 | 99.569k 8.096 +0.217  |
 | r10, series           | 1895/2503/3160 | 722 (ff)|                      | +.005% -.06% -.007    |
 | SIM: r10 series rails | 712/627/2275   | 289-399 | +.004% -.04% +.003   | +.008% -.09% -.014    |
 | r100, series, rails   | 380/295/1763   | 292     | +.004% -.03% -.004   | +.004% -.19% -.027 out|
 | r1k, series, rails    | 85/0/1468      | 161-190 | +.005% -.00% +.004   | +.005% -.20% -.030 out|
 | r100 or r1k, + lump   | 380 or 85 nodes| 150-252 | +.017% -.34% out     |                       |
 | C-only, same layout   | 85/0/1598      | 194     | +.007% +.20% +.042   |                       |

  SIM at ss_hot_low: +0.005 %, -0.01 %, -0.004 dB (352 s; unreduced 1338 s). CPU at tt/ff/ss:
  C-only 194/179/172 s, SIM 289-399/298-376/352 s (1.5-2.1x), unreduced 1300-1546 s (7-8.6x).
  THD (a bound, the solver's floor): SIM -78.0/-81.1/-71.5 dB, unreduced -77.5/-74.2/-71.6 dB.
  - At tt even the reduction with no resistor left (r_short 1k: every remaining piece is a stub or
    in series) holds f0, Q and gain; at ff_cold_high it reads gain 0.03 dB and Q 0.2 % low:
    resistances of 10-1000 ohm matter there. r_short 10 with the rails shorted is the cheapest
    measured within f0 0.02 %, Q 0.3 %, gain 0.02 dB at all three corners (gain margin 0.005 dB at
    ff_cold_high); without shorting the rails -0.007 dB there, at 4x the C-only cost.
  - Lumping sub-fF couplings to ground costs Q 0.34 % (outside 0.3 %) for ~7 % of CPU, even with
    the summing nodes' and clock lines' couplings kept. SIM lumps nothing.
  - The R+C view carries ~1.6x the C-only view's total capacitance (11.5 against 7.1 pF once nets
    are collapsed; 257 against 132 fF from a summing node to avss): its split nodes' capacitors
    ("**FLOATING") come on top of a lumped capacitor on the net's own name that about equals the
    C-only view's. That, more than resistance, is what the two views differ by at tt.
  - Supply current: +1.2 % (273.6 against 270.4 uA at tt) in every reduction that shorts the
    rails or resistors from 10 ohm; +0.8 % without the rails.
  - The bench's own scatter: one netlist in another element order read gain 0.02 dB and Q 0.04 %
    off its two reorderings (r_short 1k without rails, tt); otherwise orders agreed within
    0.005 dB, 0.01 %.
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9,
          "t": 1e12}


def value(s: str) -> float:
    """A SPICE number (1.5f, 3k, 2meg, 1e-15)."""
    m = re.match(r"^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", s)
    if not m:
        raise ValueError(f"not a number: {s}")
    v, suf = float(m.group(1)), m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    return v * _SCALE.get(suf[:1], 1.0) if suf else v


@dataclass
class Netlist:
    """A flat subcircuit: its ports, R and C elements (name, a, b, value in ohm / F), other
    element lines as tokens (X devices: nodes are the tokens before the model name), and the lines
    around them (comments, .subckt, .ends) kept as they are."""
    head: list[str]
    ports: list[str]
    rs: list[tuple[str, str, str, float]]
    cs: list[tuple[str, str, str, float]]
    devs: list[list[str]]
    tail: list[str] = field(default_factory=list)

    def dev_nodes(self, toks: list[str]) -> list[str]:
        pos = [t for t in toks[1:] if "=" not in t]
        return pos[:-1]

    def nodes(self) -> set[str]:
        out = set(self.ports)
        for _, a, b, _ in self.rs + self.cs:
            out.update((a, b))
        for d in self.devs:
            out.update(self.dev_nodes(d))
        return out

    def pinned(self) -> set[str]:
        """Nodes a reduction may not remove: ports and device terminals."""
        out = set(self.ports)
        for d in self.devs:
            out.update(self.dev_nodes(d))
        return out


def parse(text: str) -> Netlist:
    """One flat .subckt (continuation lines joined)."""
    lines = text.replace("\n+", " ").splitlines()
    head, tail, rs, cs, devs, ports = [], [], [], [], [], []
    seen_sub = done = False
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*") or not seen_sub:
            if t and t[0].lower() == ".subckt":
                seen_sub = True
                ports = [x for x in t[2:] if "=" not in x]
            (tail if done else head).append(ln)
            continue
        k = t[0][0].upper()
        if t[0].lower().startswith(".ends"):
            done = True
            tail.append(ln)
        elif done:
            tail.append(ln)
        elif k == "R":
            rs.append((t[0], t[1], t[2], value(t[3])))
        elif k == "C":
            cs.append((t[0], t[1], t[2], value(t[3])))
        elif k == "X":
            devs.append(t)
        else:
            raise ValueError(f"element not handled by the reduction: {ln}")
    if not seen_sub:
        raise ValueError("no .subckt in the netlist")
    return Netlist(head, ports, rs, cs, devs, tail)


def render(nl: Netlist) -> str:
    body = [" ".join(d) for d in nl.devs]
    body += [f"{n} {a} {b} {v:.8g}" for n, a, b, v in nl.rs]
    body += [f"{n} {a} {b} {v:.8g}" for n, a, b, v in nl.cs]
    return "\n".join(nl.head + body + nl.tail) + "\n"


class _UF:
    def __init__(self):
        self.p: dict[str, str] = {}

    def find(self, a: str) -> str:
        p = self.p
        while p.get(a, a) != a:
            p[a] = p.get(p[a], p[a])
            a = p[a]
        return a


def _rank(ports: set[str]):
    # the kept name of merged nodes: a port, else the least split name ("net" before "net.n3")
    return lambda n: (n not in ports, n.count("."), len(n), n)


def rename(nl: Netlist, m: dict[str, str]) -> Netlist:
    """Every node n as m.get(n, n); resistors and capacitors left on one node are dropped."""
    g = lambda n: m.get(n, n)  # noqa: E731
    rs = [(nm, g(a), g(b), v) for nm, a, b, v in nl.rs if g(a) != g(b)]
    cs = [(nm, g(a), g(b), v) for nm, a, b, v in nl.cs if g(a) != g(b)]
    devs = []
    for d in nl.devs:
        pos = [i for i, t in enumerate(d) if i and "=" not in t][:-1]
        devs.append([g(t) if i in pos else t for i, t in enumerate(d)])
    return replace(nl, rs=rs, cs=cs, devs=devs)


def fold(nl: Netlist, rs=None) -> dict[str, str]:
    """{node: its net}: nodes joined by the resistors rs (all by default) as one net, named by
    the port or least split name among them."""
    uf, key = _UF(), _rank(set(nl.ports))
    for _, a, b, _ in (nl.rs if rs is None else rs):
        x, y = uf.find(a), uf.find(b)
        if x != y:
            keep, drop = sorted((x, y), key=key)
            uf.p[drop] = keep
    return {n: uf.find(n) for n in nl.nodes()}


def short_small(nl: Netlist, r_max: float, nets: tuple[str, ...] = ()) -> Netlist:
    """Short every resistor below r_max ohm, and every resistor of the nets `nets` (fold() names,
    e.g. the rails). Two ports are never shorted together."""
    ports, key = set(nl.ports), _rank(set(nl.ports))
    net = fold(nl) if nets else {}
    uf = _UF()
    for _, a, b, v in nl.rs:
        if v >= r_max and net.get(a) not in nets:
            continue
        x, y = uf.find(a), uf.find(b)
        if x == y or (x in ports and y in ports):
            continue
        keep, drop = sorted((x, y), key=key)
        uf.p[drop] = keep
    m = {n: uf.find(n) for n in nl.nodes()}
    return merge_parallel_rs(rename(nl, {k: v for k, v in m.items() if k != v}))


def merge_parallel_rs(nl: Netlist) -> Netlist:
    """Resistors on the same node pair as one (conductances summed)."""
    g: dict[frozenset, list] = {}
    for nm, a, b, v in nl.rs:
        k = frozenset((a, b))
        if k in g:
            g[k][3] = 1 / (1 / g[k][3] + 1 / v) if v > 0 and g[k][3] > 0 else 0.0
        else:
            g[k] = [nm, a, b, v]
    return replace(nl, rs=[tuple(x) for x in g.values()])


def merge_series(nl: Netlist) -> Netlist:
    """Remove every node that is no port and no device terminal and joins exactly two resistors
    (one resistor R1+R2 between their far ends) or ends one (a stub: the resistor carries no DC
    current and is dropped). The node's capacitors go to the far ends, to each in proportion to
    the other side's resistance (all to the near end of a stub): a node's charge moves to where
    it is most tightly tied. Capacitors on one node pair are summed as they move."""
    pinned = nl.pinned()
    rs = {i: list(r) for i, r in enumerate(nl.rs) if r[1] != r[2]}
    adj_r: dict[str, set] = {}
    for i, (_, a, b, _) in rs.items():
        adj_r.setdefault(a, set()).add(i)
        adj_r.setdefault(b, set()).add(i)
    caps: dict[frozenset, list] = {}        # node pair -> [name, value]
    adj_c: dict[str, set] = {}              # node -> the nodes it has a capacitor to

    def add_cap(name, a, b, v):
        if a == b or v == 0:
            return
        k = frozenset((a, b))
        if k in caps:
            caps[k][1] += v
        else:
            caps[k] = [name, v]
            adj_c.setdefault(a, set()).add(b)
            adj_c.setdefault(b, set()).add(a)

    for nm, a, b, v in nl.cs:
        add_cap(nm, a, b, v)

    def far(i, n):
        _, a, b, _ = rs[i]
        return b if a == n else a

    work = [n for n in adj_r if n not in pinned]
    while work:
        n = work.pop()
        ri = adj_r.get(n, set())
        if n in pinned or len(ri) not in (1, 2):
            continue
        ri = sorted(ri)
        ends = [far(i, n) for i in ri]
        if len(ri) == 2 and ends[0] == ends[1]:
            continue                    # a loop back to one node: left as it is
        vals = [rs[i][3] for i in ri]
        if len(ri) == 2:
            tot = vals[0] + vals[1]
            w = [vals[1] / tot, vals[0] / tot] if tot > 0 else [0.5, 0.5]
        else:
            w = [1.0]
        for i in ri:
            adj_r[rs[i][1]].discard(i)
            adj_r[rs[i][2]].discard(i)
        if len(ri) == 2:
            i0 = ri[0]
            rs[i0] = [rs[i0][0], ends[0], ends[1], vals[0] + vals[1]]
            adj_r[ends[0]].add(i0)
            adj_r[ends[1]].add(i0)
            del rs[ri[1]]
        else:
            del rs[ri[0]]
        for other in sorted(adj_c.pop(n, set())):
            name, v = caps.pop(frozenset((n, other)))
            adj_c[other].discard(n)
            for e, we in zip(ends, w):
                add_cap(name, e, other, v * we)
        adj_r.pop(n, None)
        work.extend(e for e in ends if e not in pinned)
    # names stay unique: a capacitor split over two ends keeps its name on one, suffixed on
    # the other
    seen: set[str] = set()
    cs = []
    for k, (nm, v) in caps.items():
        a, b = sorted(k)
        while nm in seen:
            nm += "s"
        seen.add(nm)
        cs.append((nm, a, b, v))
    return merge_parallel_rs(replace(nl, rs=[tuple(r) for r in rs.values()], cs=cs))


def lump_couplings(nl: Netlist, c_max: float, keep: set[str] = frozenset(),
                   ground: str = "avss", rails: tuple[str, ...] = ("avss", "avdd")) -> Netlist:
    """Each capacitor below c_max between two signal nodes as one capacitor of its value from each
    node to `ground`. Kept: capacitors with a node on a net of `keep` (nets as fold() names them)
    and those with a node on a rail (already to a fixed node)."""
    net = fold(nl)
    fixed = set(rails)
    cs = []
    for nm, a, b, v in nl.cs:
        na, nb = net.get(a, a), net.get(b, b)
        if v >= c_max or na in fixed or nb in fixed or na in keep or nb in keep:
            cs.append((nm, a, b, v))
        else:
            cs += [(nm, a, ground, v), (f"{nm}g", b, ground, v)]
    return replace(nl, cs=cs)


def merge_parallel_caps(nl: Netlist) -> Netlist:
    """Capacitors on one node pair summed into one; zero ones and those on one node dropped."""
    g: dict[frozenset, list] = {}
    for nm, a, b, v in nl.cs:
        if a == b or v == 0:
            continue
        k = frozenset((a, b))
        if k in g:
            g[k][3] += v
        else:
            g[k] = [nm, a, b, v]
    return replace(nl, cs=[tuple(x) for x in g.values()])


def stats(nl: Netlist) -> dict:
    return {"nodes": len(nl.nodes()), "r": len(nl.rs), "c": len(nl.cs), "devices": len(nl.devs)}


def reduce(text: str, r_short: float = 0.0, c_lump: float = 0.0, series: bool = False,
           keep: set[str] | None = None, ground: str = "avss",
           short_nets: tuple[str, ...] = ()) -> tuple[str, dict]:
    """The reductions in order: short resistors below r_short ohm and every resistor of the nets
    short_nets (e.g. the rails avss, avdd), remove series and stub nodes (series), lump couplings
    below c_lump F to ground off the kept nets (protected_nets(text) when keep is None), merge
    parallel capacitors. Returns (text, {"before": stats, "after": stats})."""
    nl = parse(text)
    before = stats(nl)
    if keep is None and c_lump > 0:
        keep = protected_nets(text)
    # kept nets by the names fold() gives on the input; renamed as the reduction renames nodes
    net0 = fold(nl) if c_lump > 0 else {}
    if r_short > 0 or short_nets:
        nl = short_small(nl, r_short, tuple(short_nets))
    if series:
        nl = merge_series(nl)
    if c_lump > 0:
        net1 = fold(nl)
        keep1 = {net1.get(n, n) for n, k in net0.items() if k in keep and n in net1}
        nl = lump_couplings(nl, c_lump, keep1, ground)
    nl = merge_parallel_caps(nl)
    return render(nl), {"before": before, "after": stats(nl)}


def protected_nets(text: str, rails: tuple[str, ...] = ("avss", "avdd")) -> set[str]:
    """Nets (named as fold() names them) whose couplings a reduction keeps: the integrators'
    summing nodes, found from terminals by welkin.layout.pex.branch_caps, and the gate nets of
    the transmission gates (an nfet and a pfet on one pair of channel nets): the clock lines."""
    from welkin.layout.pex import branch_caps
    nl = parse(text)
    net = fold(nl)
    folded = rename(nl, {k: v for k, v in net.items() if k != v})
    out: set[str] = set()
    chan: dict[frozenset, dict] = {}
    for d in folded.devs:
        model = next((t for t in d[1:] if t.startswith("sky130_fd_pr__")), "")
        if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            dd, gg, ss = d[1:4]
            chan.setdefault(frozenset((dd, ss)), {}).setdefault(model[14], set()).add(gg)
    for pair, kinds in chan.items():
        if len(pair) == 2 and set(kinds) == {"n", "p"}:
            out |= kinds["n"] | kinds["p"]
    out -= set(rails)                   # gates tied off to a rail (dummies): no clock line
    with tempfile.TemporaryDirectory() as td:
        p = Path(td) / "folded.spice"
        p.write_text(render(replace(folded, rs=[], cs=[])))
        s = branch_caps(p)["summing_nodes"]
    out |= set(s["int1"]) | set(s["int2"])
    return out


def ac_transfer(nl: Netlist, drive: dict[str, complex], probes: list[str], freqs,
                ground: str = "avss", gmin: float = 1e-12):
    """Small-signal node voltages of the R and C elements alone (devices open): the nodes of
    `drive` held at the given voltages, `ground` at 0, every other node free (gmin to ground, so
    a node held only by capacitors is defined). Returns an array [len(freqs), len(probes)] of
    complex voltages: how a reduction changes what reaches a node from a driven one."""
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.linalg as spl
    nodes = sorted(nl.nodes() - {ground})
    ix = {n: i for i, n in enumerate(nodes)}
    N = len(nodes)

    def stamp(elems, conv):
        r, c, v = [], [], []
        for _, a, b, x in elems:
            y = conv(x)
            for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p in ix and q in ix:
                    r.append(ix[p]), c.append(ix[q]), v.append(s * y)
        return sp.csr_matrix((v, (r, c)), shape=(N, N))

    G = stamp(nl.rs, lambda x: 1 / x) + gmin * sp.identity(N, format="csr")
    C = stamp(nl.cs, lambda x: x)
    known = [ix[n] for n in drive if n in ix]
    vk = np.array([drive[n] for n in drive if n in ix], dtype=complex)
    free = np.array(sorted(set(range(N)) - set(known)))
    out = np.zeros((len(freqs), len(probes)), dtype=complex)
    for k, f in enumerate(freqs):
        Y = (G + 2j * np.pi * f * C).tocsc()
        v = np.zeros(N, dtype=complex)
        v[known] = vk
        rhs = -(Y[free][:, known] @ vk)
        v[free] = spl.spsolve(Y[free][:, free].tocsc(), rhs)
        for j, p in enumerate(probes):
            out[k, j] = 0.0 if p == ground else v[ix[p]]
    return out


def net_keys(nl: Netlist) -> dict[str, str]:
    """{net (fold() name): a name for it that survives every reduction here}: its first port, else
    its first device terminal as "device:pin index", else the fold() name."""
    net = fold(nl)
    key: dict[str, str] = {}
    for p in nl.ports:
        key.setdefault(net.get(p, p), p)
    for d in nl.devs:
        for i, n in enumerate(nl.dev_nodes(d)):
            key.setdefault(net.get(n, n), f"{d[0]}:{i}")
    return {n: key.get(n, n) for n in set(net.values())}


def net_capacitance(nl: Netlist, ground: str = "avss") -> dict[str, float]:
    """{net (net_keys name): total capacitance from the net to every other net}, the ground net
    left out (lumping adds to it). Every reduction here keeps it, but for capacitors inside one
    net, which a short removes."""
    net = fold(nl)
    key = net_keys(nl)
    g = net.get(ground, ground)
    out: dict[str, float] = {}
    for _, a, b, v in nl.cs:
        na, nb = net.get(a, a), net.get(b, b)
        if na == nb:
            continue
        for n in (na, nb):
            if n != g:
                out[key[n]] = out.get(key[n], 0.0) + v
    return out


def sim_settings(red: dict | None = None) -> dict:
    """reduce()'s keywords from the spec's extraction.rcx.reduce (read here unless given; ohm, and
    fF to F)."""
    if red is None:
        from welkin import spec as specmod
        red = specmod.load().extraction("rcx")["reduce"]
    return dict(r_short=float(red["r_short_ohm"]), series=bool(red["series"]),
                short_nets=tuple(red["short_nets"]), c_lump=float(red["c_lump_ff"]) * 1e-15)


# The reduction the block bench runs on the R+C view (welkin.biquadsim.pex.dut_netlist), from the
# spec: the cheapest one measured within f0 0.02 %, Q 0.3 %, gain 0.02 dB of the unreduced view
# (the table in this module's docstring).
SIM = sim_settings()


def write_reduced(src: Path, dst: Path, **kw) -> Path:
    """dst: src's netlist reduced with SIM (or kw); written whole at once (parallel runner jobs)."""
    import os
    text, _ = reduce(Path(src).read_text(), **{**SIM, **kw})
    tmp = Path(f"{dst}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, dst)
    return Path(dst)


"""Capacitor array of the biquad: placement and geometry in Python, drawing in Magic Tcl.

Unit counts and unit size come from design/welkin_biquad_design.yaml. All six capacitors (both
halves) share one array cell, welkin_caparray, with one dummy ring. This module decides which
unit sits where and computes every rectangle; layout/welkin_caparray.tcl makes the unit from the
kit's MiM generator and paints what this module lists.

Placement (inner grid of ncols x nrows, nrows even):
- cells come in point-mirror pairs (c, r) <-> (ncols-1-c, nrows-1-r) holding the same capacitor
  half, so every even half has its centroid exactly at the centre;
- an odd half leaves one unit per half: X_p and X_n take one mirror pair ("mixed" pair), so the
  pair's common centroid is exact and each half is off by one unit / count;
- pairs are filled from the centre column outwards, smallest capacitor first (the one-unit caps sit
  in the middle of the centre column); within a capacitor the p and n halves alternate column by
  column, so the halves are interleaved;
- spare cells come last (bottom of the leftmost column, top of its mirror) and join the dummy ring.

Geometry: consecutive units of one half in a column form a run sharing one met3 bottom plate and one
met4 top plate (capm 0.84 um apart, capm.2a); different runs and columns keep capm.11 (1.34 um from
capm to unrelated met3). A column's top run goes straight up to the buses (top plate: met4 strap;
bottom plate: via3 pad above the run, met4 strap). Every other run takes two met4 tracks in the
channel beside its column (top plate: met4 stub at its top unit; bottom plate: via3 pad below the
run), higher runs on nearer tracks so nothing crosses; every second run of a side has its tracks the
other way round (bottom-plate track nearer, its pad above the run), so neighbouring runs' tracks
meet top to top or bottom to bottom. All tracks and straps end on met3 buses above the array. The
dummy ring is narrow (DUMMY_UM): plain MiM strips below and beside the array and one piece above
each column, next to its straps; top plates tied to the ring's met3.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
from pathlib import Path

import yaml

from welkin import kit

from welkin.paths import ROOT
DESIGN_FILE = ROOT / "design" / "welkin_biquad_design.yaml"
OUT_DIR = ROOT / "build" / "layout"
GENERATOR = ROOT / "layout" / "welkin_caparray.tcl"

CELL = "welkin_caparray"
UNIT = "welkin_capunit"
# One array for both integrators (one shared dummy ring).
ARRAYS = {"all": ("c_in", "c_q", "c_21", "c_a", "c_12", "c_b")}
DUMMY = "dummy"
# Routed runs of these capacitors get an avss (ring) shield track between their top-plate and
# bottom-plate tracks. A run's own two tracks side by side add a few fF between its plates: ~1.3 fF
# per unit on c_12 and ~0.5 fF on c_21 (the outer columns, most routed runs), which moved the
# extracted f0 by +1.27 %. Shielding c_a/c_b too cost 13.6 um of array width: they are trimmed
# against instead (TRIM_UM_PER_UNIT).
SHIELDED = ("c_in", "c_q", "c_21", "c_12")
# Trim of c_21 and c_12, in um of track per unit of the capacitor. Net of their cross coupling,
# c_a/c_b carry 0.3-0.5 fF per unit more between their plates than the shielded branch caps, mostly
# from their runs' two tracks side by side: untrimmed, the extracted f0 sat 0.42 % low
# (c_21*c_12/(c_a*c_b)). Each shielded routed run of c_21/c_12 widens its bottom-plate track into
# its shield slot, 0.3 um from its top-plate track (~0.11 fF/um), over its share of (this x units
# of the half); the shield starts above it. Set on the C-only extraction so that c_21*c_12 carries
# the per-unit fringe of c_a*c_b (c_21 +0.56, c_12 +0.61 fF per unit; welkin.layout.pex.ratio_gap,
# docs/layout_notes.md).
TRIM_UM_PER_UNIT = {"c_21": 4.48, "c_12": 2.86}
TRIM_GAP = 0.3    # trim to shield (met4.2)
# Bus order: all top-plate buses (switched between vcm and a summing node: quiet), then all
# bottom-plate buses (driven). The one top/bottom neighbour pair is this half's own plates, where
# 0.6 um of bus coupling only adds ~0.5 % to a 51-unit integrating capacitor.
JUNCTION = "c_a_n"

# Spacings (um), from the kit's Magic rules; the generator checks the unit's enclosures.
E3 = 0.2          # met3 of the kit's unit around its capm
CAPM11 = 1.34     # capm to unrelated met3 (capm.11)
CAPM2A = 0.84     # capm to capm (capm.2a), used inside a run (shared met3)
CAPM2B = 1.5      # capm to capm where met3 does not fill the gap (KLayout capm.2b: plates 1.2 apart)
G_COL = 1.56      # column to column: E3 + capm11 + margin
G_RUN = 2.02      # run to run / to the ring: a via pad 0.65 out of the capm + capm11 + margin
TW, TP = 0.4, 0.7  # met4 track width and pitch (met4.2 0.3)
T0 = 0.21         # track edge from the capm edge: 0.4 (met4.5b) from the plate met4 (0.195 inset)
PAD = 0.4         # via3 pad
DUMMY_UM = 2.0    # ring dummy width (capm.1 >= 1, room for the mimcc inset)
PIECE_X = 1.65    # top-ring piece starts this far into its column: straps pass beside it
# Share of the block's area limit (spec) the arrays may take: the OTAs, clock generator, switches
# and routing need the rest (block plan, not a spec limit).
ARRAY_AREA_SHARE = 0.47
BUS_W, BUS_P = 0.32, 0.62  # met3 bus as wide as a via3 (met3.1 0.3, met3.2 0.3)


class TrimError(ValueError):
    """A placement without the room its trims need (choose_layout skips it)."""


def load_design(path: Path = DESIGN_FILE) -> dict:
    d = yaml.safe_load(Path(path).read_text())
    for k in ("w_um", "l_um"):
        if not isinstance(d["cap_unit"].get(k), (int, float)):
            raise ValueError(f"design: cap_unit.{k} missing or not a number")
    for arr in ARRAYS.values():
        for c in arr:
            n = d["caps"].get(c)
            if not isinstance(n, int) or n < 1:
                raise ValueError(f"design: caps.{c} must be a positive integer unit count, got {n!r}")
    return d


def _slot_order(ncols: int, nrows: int) -> list[list[tuple[int, int]]]:
    """Pair slots per column in fill order, centre column first, each column top to bottom (the
    mirror slot, in the mirror column, holds the same half)."""
    C, R = ncols, nrows
    # centre column: from the centre up, so its first block is one run across the middle
    cols = [[(C // 2, r) for r in range(R // 2, R)]] if C % 2 else []
    return cols + [[(c, r) for r in range(R - 1, -1, -1)] for c in range(C // 2 - 1, -1, -1)]


def assign(counts: dict[str, int], nrows: int, large_first: bool = False
           ) -> tuple[int, dict[tuple[int, int], str]]:
    """Place units of each cap half (counts are per half). Returns (ncols, {(col,row): net}).
    large_first puts the big capacitors in the centre columns (fewer runs there)."""
    if nrows % 2:
        raise ValueError("nrows must be even")
    ncols = math.ceil(2 * sum(counts.values()) / nrows)
    cols = _slot_order(ncols, nrows)
    fixed = []  # one-unit halves: X_p on top of a central column (no tracks), X_n at its mirror
    for k, cap in enumerate(sorted(c for c in counts if counts[c] == 1)):
        col = cols[k % len(cols)]
        top = max(col, key=lambda s: s[1])
        col.remove(top)
        fixed.append((top, (f"{cap}_p", f"{cap}_n")))
    colof = [k for k, col in enumerate(cols) for _ in col]
    seq: list[tuple[str, str]] = []  # (net at the slot, net at its mirror)

    def room():  # free slots left in the current column
        i = len(seq)
        if i >= len(colof):
            raise ValueError("placement overflow")
        return colof[i:].count(colof[i])

    for cap in sorted((c for c in counts if counts[c] > 1), key=lambda c: (-counts[c] if large_first else counts[c], c)):
        left = {"p": counts[cap] // 2, "n": counts[cap] // 2}
        mixed = counts[cap] % 2 == 1
        half = "p"
        while left["p"] or left["n"]:
            if not left[half]:
                half = "n" if half == "p" else "p"
            if half == "n" and mixed:  # the odd pair where the p part meets the n part
                seq.append((f"{cap}_p", f"{cap}_n"))
                mixed = False
            k = min(left[half], room())
            seq += [(f"{cap}_{half}",) * 2] * k
            left[half] -= k
            half = "n" if half == "p" else "p"
        if mixed:
            seq.append((f"{cap}_p", f"{cap}_n"))
    slots = [s for col in cols for s in col]
    seq += [(DUMMY, DUMMY)] * (len(slots) - len(seq))
    grid = {}
    for (c, r), (a, b) in list(zip(slots, seq)) + fixed:
        grid[(c, r)] = a
        grid[(ncols - 1 - c, nrows - 1 - r)] = b
    return ncols, grid


def centroids(ncols: int, nrows: int, grid: dict) -> dict[str, tuple[float, float]]:
    """Centroid offset from the array centre, in cell pitches, per net."""
    acc: dict[str, list] = {}
    for (c, r), net in grid.items():
        acc.setdefault(net, []).append((c - (ncols - 1) / 2, r - (nrows - 1) / 2))
    return {n: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for n, v in acc.items()}


def runs_of(grid: dict, ncols: int, nrows: int) -> list[list[list]]:
    """Per column, runs [net, first_row, last_row] from bottom to top."""
    out = []
    for c in range(ncols):
        rs: list[list] = []
        for r in range(nrows):
            if rs and rs[-1][0] == grid[(c, r)]:
                rs[-1][2] = r
            else:
                rs.append([grid[(c, r)], r, r])
        out.append(rs)
    return out


def _snap(x: float) -> float:  # Magic's grid here is 0.005 um
    return round(x * 200) / 200


def _chan_gap(ntrk: int) -> float:
    return max(G_COL, math.ceil((TP * ntrk + 0.13) * 100 - 1e-6) / 100)


def geometry(p: dict, w: float, l: float, cut: float = 0.0) -> dict:
    """Everything the generator paints, in um. cut > 0 narrows every column gap (planted fault)."""
    if w < PIECE_X + 1.5 or l < 2:
        raise ValueError("unit too small for this array style")
    C, R, grid = p["ncols"], p["nrows"], p["grid"]
    runs = runs_of(grid, C, R)
    rects: list[tuple] = []   # (layer, x1, y1, x2, y2)
    vias: list[tuple] = []    # via3 centres (with met3 and met4 pads)
    bvias: list[tuple] = []   # via3 centres on a bus (met4 pad only: the bus is the met3)
    units: list[tuple] = []   # (instance, capm x1, capm y1)
    tracks: list[dict] = []   # routed runs' channel tracks (tracks_beside checks them)
    trims: list[dict] = []    # each trim: its box beside the bottom-plate track, the shield it replaces

    def rect(layer, x1, y1, x2, y2):
        rects.append((layer, _snap(min(x1, x2)), _snap(min(y1, y2)), _snap(max(x1, x2)), _snap(max(y1, y2))))

    # column heights and vertical offsets (centred: the pattern stays point symmetric);
    # gap above row r of column c: wide where a run ends here or at the mirrored place of the
    # mirror column, so both columns get the same, point-symmetric pattern (odd "mixed" pairs
    # break runs on one side only)
    def brk(c, r):
        return grid[(c, r)] != grid[(c, r + 1)]
    gaps = [[G_RUN if brk(c, r) or brk(C - 1 - c, R - 2 - r) else CAPM2A for r in range(R - 1)]
            for c in range(C)]
    height = [R * l + sum(gs) for gs in gaps]
    hmax = max(height)
    ybot = [_snap((hmax - h) / 2) for h in height]

    def ntr(c, i):  # tracks of a routed run: top, [shield,] bottom
        return 3 if runs[c][i][0].rsplit("_", 1)[0] in SHIELDED else 2

    # which side (channel) each routed run uses: a dynamic programme along the channels, then single
    # flips while the drawn width shrinks (channel k is drawn as wide as its mirror C-k)
    routed = []
    for c, rs in enumerate(runs):
        routed.append([i for i, (n, _, _) in enumerate(rs[:-1]) if n != DUMMY])
        if any(n == DUMMY for n, _, _ in rs[1:-1]):
            raise ValueError(f"spare cells inside column {c}")
    # exact split per column (dynamic programme along the row of channels): dp[x] = least width
    # so far with x runs of the current column sent to its right channel
    dp = {0: (0.0, [])}   # keyed by the tracks sent right
    for c in range(C):
        nxt = {}
        for y, (cost, hist) in dp.items():
            tr = [ntr(c, i) for i in routed[c]]
            for x in range(len(routed[c]) + 1):   # the x highest runs go right
                v = cost + _chan_gap(y + sum(tr[:len(tr) - x]))
                k = sum(tr[len(tr) - x:])
                if k not in nxt or v < nxt[k][0]:
                    nxt[k] = (v, hist + [x])
        dp = nxt
    hist = min(dp.items(), key=lambda kv: kv[1][0] + _chan_gap(kv[0]))[1][1]
    side = {}
    for c in range(C):
        nl = len(routed[c]) - hist[c]
        for j, i in enumerate(routed[c]):
            side[(c, i)] = "L" if j < nl else "R"

    def loads():
        t = [0] * (C + 1)   # tracks in channel k (between column k-1 and k)
        for (c, i), s in side.items():
            t[c if s == "L" else c + 1] += ntr(c, i)
        return t

    def width():
        t = loads()
        return sum(max(_chan_gap(t[k]), _chan_gap(t[C - k])) for k in range(C + 1))
    best = width()
    improved = True
    while improved:
        improved = False
        for key in sorted(side):
            side[key] = "L" if side[key] == "R" else "R"
            w_new = width()
            if w_new < best - 1e-9:
                best, improved = w_new, True
            else:
                side[key] = "L" if side[key] == "R" else "R"
    ntrk = loads()
    gap = [_chan_gap(n) for n in ntrk]
    gap = [max(gap[k], gap[C - k]) - cut for k in range(C + 1)]
    xl = []
    x = DUMMY_UM + gap[0]
    for c in range(C):
        xl.append(_snap(x))
        x += w + gap[c + 1]
    x_right = _snap(x)                     # right ring strip capm left edge
    x_end = x_right + DUMMY_UM

    # unit positions
    ypos = {}
    for c in range(C):
        y = ybot[c]
        for r in range(R):
            ypos[(c, r)] = _snap(y)
            units.append((f"u_{grid[(c, r)]}_{c + 1}_{r + 1}", xl[c], _snap(y)))
            y += l + (gaps[c][r] if r < R - 1 else 0)

    # ring: bottom strip, side strips, one piece above each column (all one met3 net)
    pb = _snap(hmax + G_RUN)                 # top pieces bottom
    pt = pb + DUMMY_UM
    bt = -G_RUN                              # bottom strip top
    sb = bt + CAPM2B                         # side strips' bottom
    dummies = [(0, bt - DUMMY_UM, x_end, bt), (0, sb, DUMMY_UM, pt), (x_right, sb, x_end, pt)]
    dummies += [(xl[c] + PIECE_X, pb, xl[c] + w, pt) for c in range(C)]
    rect("metal3", -E3, bt - DUMMY_UM - E3, x_end + E3, bt + E3)
    rect("metal3", -E3, pb - E3, x_end + E3, pt + 0.65)
    for x1 in (0, x_right):
        rect("metal3", x1 - E3, bt - DUMMY_UM - E3, x1 + DUMMY_UM + E3, pt + 0.65)
        cx = x1 + DUMMY_UM / 2                # side strip top plate -> via in the corner gap
        vias.append((cx, (bt + sb) / 2))
        rect("metal4", cx - 0.2, bt - 0.5, cx + 0.2, sb + 0.5)
    for c in range(C):
        cx = xl[c] + (PIECE_X + w) / 2         # top piece's top plate -> via above it
        vias.append((cx, pt + 0.45))
        rect("metal4", cx - 0.2, pt - 0.5, cx + 0.2, pt + 0.65)

    # buses (met3, above the ring): one per port, the bus order fixes the port order
    nets = sorted({n for n in grid.values() if n != DUMMY}, key=lambda n: (n == JUNCTION, n))
    ports = [f"{n}_top" for n in nets] + [f"{n}_bot" for n in nets[::-1]]
    y_bus0 = pt + CAPM11 + 0.02
    bus = {}
    for i, n in enumerate(ports):
        y1 = _snap(y_bus0 + i * BUS_P)
        bus[n] = y1 + BUS_W / 2
        rect("metal3", -E3, y1, x_end + E3, y1 + BUS_W)

    def to_bus(x1, y_from, port):   # met4 track/strap [x1, x1+TW] from y_from up to its bus
        rect("metal4", x1, y_from, x1 + TW, bus[port] + PAD / 2)
        bvias.append((x1 + TW / 2, bus[port]))

    # routed runs of a column per side, nearest (highest) first; every second one has its tracks
    # the other way round (bottom plate nearer), so two runs' tracks meet bottom to bottom or top
    # to top, never one half's top plate beside another's bottom plate
    group = {}
    for c, rs in enumerate(runs):
        for s_ in "LR":
            group[(c, s_)] = [i for i in range(len(rs) - 2, -1, -1) if side.get((c, i)) == s_]

    def _flipped(c, i):
        return group[(c, side[(c, i)])].index(i) % 2 == 1

    def _trim_from(c, i):   # where a run's top- and bottom-plate tracks both start
        r1 = runs[c][i][2]
        return ypos[(c, r1)] + l + 0.25 if _flipped(c, i) else ypos[(c, r1)] + l / 2 - 0.2

    # trims (see TRIM_UM_PER_UNIT): each half's length shared by its shielded routed runs in
    # proportion to the room each has between its top-plate stub and the ring's top
    trim_len = {}
    for cap, um in TRIM_UM_PER_UNIT.items():
        for half in ("p", "n"):
            net = f"{cap}_{half}"
            mine = [(c, i) for (c, i) in side if runs[c][i][0] == net and ntr(c, i) == 3]
            if not mine or um <= 0:
                continue
            units_ = sum(r1 - r0 + 1 for rs in runs for n_, r0, r1 in rs if n_ == net)
            # the shield above keeps its via on the ring's top met3 (pt + 0.25 .. pt + 0.65)
            room = {(c, i): pt - TRIM_GAP - 0.45 - _trim_from(c, i) for c, i in mine}
            need = um * units_
            if need > sum(room.values()):
                raise TrimError(f"no room for the {net} trim: {need:.1f} > {sum(room.values()):.1f} um")
            for key, r in room.items():
                trim_len[key] = _snap(need * r / sum(room.values()))

    # runs: shared plates, then connections
    for c, rs in enumerate(runs):
        cl, cr = xl[c], xl[c] + w
        cx = (cl + cr) / 2
        for i, (n, r0, r1) in enumerate(rs):
            yb, yt = ypos[(c, r0)], ypos[(c, r1)] + l
            for r in range(r0, r1):                      # bridge neighbouring units of the run
                y1, y2 = ypos[(c, r)] + l, ypos[(c, r + 1)]
                rect("metal3", cl - E3, y1 + 0.1, cr + E3, y2 - 0.1)
                rect("metal4", cl + 0.2, y1 - 0.3, cr - 0.2, y2 + 0.3)
            top = i == len(rs) - 1
            if n == DUMMY:   # spare cells: merge with the ring above or below, tie the top plate
                if top:
                    rect("metal3", cl - E3, yt + 0.1, cr + E3, pb - 0.1)
                    vias.append((cx, yt + 1.0))
                    rect("metal4", cx - 0.2, yt - 0.5, cx + 0.2, yt + 1.2)
                else:
                    rect("metal3", cl - E3, bt + 0.1, cr + E3, yb - 0.1)
                    vias.append((cx, yb - 1.0))
                    rect("metal4", cx - 0.2, yb - 1.2, cx + 0.2, yb + 0.5)
                continue
            if top:          # straight up: top plate strap A, bottom plate pad + strap B
                to_bus(cl + T0, yt - 0.5, f"{n}_top")
                bx = cl + T0 + TW + 0.4
                rect("metal3", bx, yt + 0.1, bx + PAD, yt + 0.65)
                vias.append((bx + PAD / 2, yt + 0.45))
                to_bus(bx, yt + 0.25, f"{n}_bot")
                continue
            s = side[(c, i)]
            k0 = sum(ntr(c, j) for j in group[(c, s)][:group[(c, s)].index(i)])
            sign = 1 if s == "R" else -1
            edge = cr if s == "R" else cl

            def trk_x(idx):   # left edge of track idx on this side
                e = edge + sign * (T0 + idx * TP)
                return e if s == "R" else e - TW
            far = lambda t: t + TW if s == "R" else t  # noqa: E731
            k_top, k_bot = k0, k0 + ntr(c, i) - 1
            flip = _flipped(c, i)
            if flip:
                k_top, k_bot = k_bot, k_top
            t1, t2 = trk_x(k_top), trk_x(k_bot)
            ys = ypos[(c, r1)] + l / 2                    # top plate stub at the top unit
            px = edge - sign * 0.5                        # bottom plate pad below (above) the run
            if ntr(c, i) == 3:   # shield: from above the lower stub up to the ring's top met3
                ts = trk_x(k0 + 1)
                y_sh = (yt if flip else yb) + 0.05
                ln = trim_len.get((c, i), 0.0)
                if ln > 0:   # trim: the bottom track widened into the shield slot, 0.3 from the top
                    ya = _trim_from(c, i)
                    xa, xb = sorted((ts, t2))
                    rect("metal4", xa, ya, xb + TW, ya + ln)
                    y_sh = ya + ln + TRIM_GAP
                    tracks.append(_trk(c, s, ts, n, "bot", ya, ya + ln, (c, i), flip, True))
                    trims.append({"net": n, "box": tuple(_snap(v) for v in (
                        min(ts, t2 + TW), ya, max(ts + TW, t2), ya + ln)), "shield": tuple(
                        _snap(v) for v in (ts, (yt if flip else yb) + 0.05, ts + TW, y_sh))})
                rect("metal4", ts, y_sh, ts + TW, pt + 0.65)
                vias.append((ts + TW / 2, pt + 0.45))
                tracks.append(_trk(c, s, ts, "avss", "shield", y_sh, pt + 0.65, (c, i), flip))
            rect("metal4", edge - sign * 0.5, ys - 0.2, far(t1), ys + 0.2)
            to_bus(t1, ys - 0.2, f"{n}_top")
            tracks.append(_trk(c, s, t1, n, "top", ys - 0.2, bus[f"{n}_top"], (c, i), flip))
            yp = yt + 0.1 if flip else yb - 0.65
            rect("metal3", px - 0.2, yp, px + 0.2, yp + 0.55)
            vias.append((px, yp + 0.2 if not flip else yp + 0.35))
            ym = yp + 0.15 if flip else yp
            rect("metal4", px - sign * 0.2, ym, far(t2), ym + 0.4)
            to_bus(t2, ym, f"{n}_bot")
            tracks.append(_trk(c, s, t2, n, "bot", ym, bus[f"{n}_bot"], (c, i), flip))

    bbox = (-E3, _snap(bt - DUMMY_UM - E3), _snap(x_end + E3), _snap(y_bus0 + (len(ports) - 1) * BUS_P + BUS_W))
    return {"units": units, "rects": rects, "vias": [(_snap(a), _snap(b)) for a, b in vias],
            "bvias": [(_snap(a), _snap(b)) for a, b in bvias],
            "dummies": [tuple(_snap(v) for v in d) for d in dummies], "ports": ports, "bus": bus,
            "bbox": bbox, "ntrk": ntrk, "runs": runs, "tracks": tracks,
            "trims": trims}


def _trk(c, s, x, net, kind, y1, y2, run, flip, trim=False) -> dict:
    return {"channel": c if s == "L" else c + 1, "x": _snap(x), "net": net, "kind": kind,
            "y1": _snap(y1), "y2": _snap(y2), "run": run, "flip": flip, "trim": trim}


def tracks_beside(tracks: list[dict]) -> list[tuple]:
    """Neighbouring tracks (one pitch apart in a channel, overlapping in y) where one half's top
    plate runs beside another half's bottom plate: a charge path from the second's source into the
    first's summing node (9.3 fF from c_12_p's bottom plate into c_21_n's top plate once moved the
    extracted Q by +3 %). Returns [(top-plate net, bottom-plate net, overlap um)]."""
    out = []
    for a in tracks:
        for b in tracks:
            if (a["kind"], b["kind"]) != ("top", "bot") or a["net"] == b["net"] \
                    or a["channel"] != b["channel"] or abs(abs(a["x"] - b["x"]) - TP) > 0.01:
                continue
            ov = min(a["y2"], b["y2"]) - max(a["y1"], b["y1"])
            if ov > 0:
                out.append((a["net"], b["net"], round(ov, 3)))
    return out


def _area(g: dict) -> float:
    x1, y1, x2, y2 = g["bbox"]
    return (x2 - x1) * (y2 - y1)


def choose_layout(counts: dict[str, int], w_um: float, l_um: float) -> tuple[int, bool]:
    """(even row count, fill order) giving the smallest drawn area, aspect ratio within 1:2."""
    best = None
    for large_first in (False, True):
        for r in range(4, 41, 2):
            ncols, grid = assign(counts, r, large_first)
            try:
                g = geometry({"ncols": ncols, "nrows": r, "grid": grid}, w_um, l_um)
            except TrimError:
                continue
            x1, y1, x2, y2 = g["bbox"]
            if 0.5 <= (x2 - x1) / (y2 - y1) <= 2 and (best is None or _area(g) < best[0] - 1e-6):
                best = (_area(g), r, large_first)
    if best is None:
        raise TrimError("no placement within aspect 1:2 has room for its trims")
    return best[1], best[2]


def plan(design: dict) -> dict[str, dict]:
    out = {}
    for name, capnames in ARRAYS.items():
        counts = {c: design["caps"][c] for c in capnames}
        nrows, large_first = choose_layout(counts, design["cap_unit"]["w_um"], design["cap_unit"]["l_um"])
        ncols, grid = assign(counts, nrows, large_first)
        out[name] = {"cell": CELL, "caps": capnames, "counts": counts, "large_first": large_first,
                     "ncols": ncols, "nrows": nrows, "grid": grid}
    return out


def dummy_sizes(design: dict) -> list[tuple[float, float]]:
    """(W, L) in um of every dummy MiM the array draws, W along x as Magic extracts it: one unit
    per spare cell, then the ring pieces (the LVS reference, welkin.layout.top.dummy_caps)."""
    cu = design["cap_unit"]
    out = []
    for p in plan(design).values():
        g = geometry(p, cu["w_um"], cu["l_um"])
        out += [(cu["w_um"], cu["l_um"])] * sum(n == DUMMY for n in p["grid"].values())
        out += [(x2 - x1, y2 - y1) for x1, y1, x2, y2 in g["dummies"]]
    return out


def write_params(path: Path, design: dict, plans: dict, gap_cut_um: float = 0.0) -> Path:
    """Tcl file sourced by the generator: unit size and, per cell, what to draw (um)."""
    cu = design["cap_unit"]
    lines = ["# generated by welkin.layout.caparray from design/welkin_biquad_design.yaml: do not edit",
             f"set unit_w {cu['w_um']}", f"set unit_l {cu['l_um']}", f"set unit_e3 {E3}",
             f"set unit_cell {UNIT}", f"set cells {{{' '.join(p['cell'] for p in plans.values())}}}"]
    for p in plans.values():
        g = geometry(p, cu["w_um"], cu["l_um"], gap_cut_um)
        p["geometry"] = g
        f = lambda t: " ".join("{" + " ".join(str(v) for v in e) + "}" for e in t)
        lab = [(n, -E3, g["bus"][n] - BUS_W / 2, -E3 + BUS_W, g["bus"][n] + BUS_W / 2) for n in g["ports"]]
        x1, y1 = g["dummies"][0][0], g["dummies"][0][1]   # on the bottom strip's met3
        lab.append((DUMMY, x1 - E3, y1 - E3, x1, y1))
        lines += [f"set units({p['cell']}) {{{f(g['units'])}}}",
                  f"set rects({p['cell']}) {{{f(g['rects'])}}}",
                  f"set dummies({p['cell']}) {{{f(g['dummies'])}}}",
                  f"set vias({p['cell']}) {{{f(g['vias'])}}}",
                  f"set bvias({p['cell']}) {{{f(g['bvias'])}}}",
                  f"set labels({p['cell']}) {{{f(lab)}}}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_magic(script: str, cwd: Path) -> str:
    """Run a Tcl script in batch Magic with the kit's rc file; return stdout (raises on failure)."""
    rc = kit.kit_file("libs.tech/magic/sky130A.magicrc")
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    f = cwd / "_run.tcl"
    f.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(f)],
                       cwd=cwd, capture_output=True, text=True,
                       env={**os.environ, "HOME": os.environ.get("HOME", str(cwd))})
    out = p.stdout + p.stderr
    if p.returncode != 0 or "Error parsing" in out or "GENERATOR_ERROR" in out:
        raise RuntimeError(f"magic failed in {cwd}:\n{out[-3000:]}")
    return out


def own_files(out_dir: Path) -> list[Path]:
    """Files this generator writes in out_dir (and older array cells): only these are replaced."""
    out_dir = Path(out_dir)
    return [f for pat in ("welkin_caparray*.mag", "welkin_caparray*.gds", f"{UNIT}*.mag")
            for f in out_dir.glob(pat)]


def build(out_dir: Path = OUT_DIR, design_file: Path = DESIGN_FILE, gap_cut_um: float = 0.0,
          gds: bool = True) -> dict:
    """Generate the array into out_dir; returns the plans with the bounding box (um) and area."""
    design = load_design(design_file)
    plans = plan(design)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for f in own_files(out_dir):
        f.unlink()  # Magic would load a stale cell of ours from the working folder
    params = write_params(out_dir / "caparray_params.tcl", design, plans, gap_cut_um)
    out = run_magic(f"set param_file {{{params}}}\nset write_gds {int(gds)}\nsource {{{GENERATOR}}}",
                    out_dir)
    by_cell = {p["cell"]: p for p in plans.values()}
    for m in re.finditer(r"^BBOX (\S+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)$", out, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[1:])
        p = by_cell[m.group(1)]
        p["bbox_um"] = (x1, y1, x2, y2)
        p["area_um2"] = (x2 - x1) * (y2 - y1)
    missing = [n for n, p in plans.items() if "bbox_um" not in p]
    if missing:
        raise RuntimeError(f"generator printed no BBOX for {missing}:\n{out[-2000:]}")
    report = {p["cell"]: {"ncols": p["ncols"], "nrows": p["nrows"], "bbox_um": p["bbox_um"],
                          "area_um2": round(p["area_um2"], 1),
                          "max_tracks_per_channel": max(p["geometry"]["ntrk"])} for p in plans.values()}
    (out_dir / "caparray_area.json").write_text(json.dumps(report, indent=1) + "\n")
    return plans


@kit.main_guard
def main():
    plans = build()
    tot = 0.0
    for name, p in plans.items():
        tot += p["area_um2"]
        print(f"{p['cell']}: {p['ncols']}x{p['nrows']} inner + dummy ring, "
              f"bbox {p['area_um2']:.0f} um2")
    print(f"total capacitor array area {tot:.0f} um2 = {tot * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()

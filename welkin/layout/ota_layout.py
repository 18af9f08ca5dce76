"""Layouts of the OTA (welkin_ota, with its SC-CMFB MiMs and switches) and the bias cell.

Sizes: the cell netlists in netlist/ are parsed and their {expr} parameters evaluated with
welkin.netlist.design_params(), so the layout follows design/welkin_ota_sizes.yaml without
retyped numbers. Python decides placement and geometry (rows of multi-finger MOS strips with
routing channels, met3 trunks, MiMs, guard rings) and writes a list of rectangles/ports that
layout/welkin_ota.tcl (or welkin_bias.tcl) paints in batch Magic.

Floorplan (um; y up):
- rows of fingers: each row has a gate channel below it and a source/drain channel above it
  (horizontal met2 tracks, one per net); every finger's S/D contact strip (li+mcon+met1) rises
  to its net's track, every gate has its own poly contact and a met1 drop to its track;
- nets used in more than one channel, pins and MiM nets get a vertical met3 trunk right of the
  rows (met2 track -> via2); MiMs sit right of the trunks and reach them on met4 (via3);
- nMOS rows at the bottom, pMOS rows above in one n-well ringed by an n+ tap ring (avdd); a p+
  substrate tap ring (avss) around the whole cell; each row has body taps at both ends (LU.2).
- matched devices: input pair ABBA/BAAB in two rows (common centroid), tail, sinks and top
  sources interdigitated ABBA with the shared net between fingers.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from welkin import kit
from welkin.layout.caparray import run_magic
from welkin.paths import ROOT
from welkin.netlist import design_params

OUT_DIR = ROOT / "build" / "layout" / "ota"
NETLIST = {"welkin_ota": ROOT / "netlist" / "welkin_ota.spice",
           "welkin_bias": ROOT / "netlist" / "welkin_bias.spice"}
GENERATOR = {"welkin_ota": ROOT / "layout" / "welkin_ota.tcl",
             "welkin_bias": ROOT / "layout" / "welkin_bias.tcl"}
GRID = 0.005
MAX_FINGER_W = 5.0   # um; wider devices are split into fingers (keeps rows short for LU.2)

# ---------------------------------------------------------------- netlist with evaluated params


def _eval(expr: str, params: dict) -> float:
    return float(eval(expr, {"__builtins__": {}, "sqrt": math.sqrt, "min": min, "max": max},
                      dict(params)))


def parse_netlist(path: Path, params: dict | None = None) -> dict[str, dict]:
    """{subckt: {"pins": [...], "inst": [(name, nets, model, {prop: value})]}} with every
    {expr} evaluated (values in um as in the kit's subcircuit models)."""
    params = design_params() if params is None else params
    text = Path(path).read_text().replace("\n+", " ")
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        inst = []
        for line in m.group(3).splitlines():
            f = line.split("*")[0].split()
            if not f or not f[0][0] in "Xx":
                continue
            props = {k.lower(): _eval(v.strip("{}'"), params)
                     for k, v in (x.split("=", 1) for x in f if "=" in x)}
            pos = [x for x in f[1:] if "=" not in x]
            inst.append((f[0], pos[:-1], pos[-1], props))
        out[m.group(1)] = {"pins": m.group(2).split(), "inst": inst}
    return out


def evaluated_spice(path: Path, params: dict | None = None) -> str:
    """The cell netlist with {expr} replaced by numbers (the LVS reference)."""
    params = design_params() if params is None else params
    return re.sub(r"\{([^}]*)\}", lambda m: f"{_eval(m.group(1), params):.6g}",
                  Path(path).read_text())


def devices(cell: str, params: dict | None = None) -> dict[str, dict]:
    """Flat MOS/MiM list of a cell (subcircuit instances of our own cells expanded)."""
    subs = parse_netlist(NETLIST[cell], params)
    devs = {}

    def walk(name, prefix, netmap):
        for iname, nets, model, p in subs[name]["inst"]:
            nets = [netmap.get(n, n) for n in nets]
            if model in subs:
                walk(model, f"{prefix}{iname}_", dict(zip(subs[model]["pins"], nets)))
            elif "cap_mim" in model:
                devs[prefix + iname] = {"kind": "c", "top": nets[0], "bot": nets[1],
                                        "w": p["w"], "l": p["l"], "m": int(p.get("mf", 1))}
            else:
                kind = "n" if "nfet" in model else "p"
                devs[prefix + iname] = {"kind": kind, "d": nets[0], "g": nets[1], "s": nets[2],
                                        "b": nets[3], "w": p["w"], "l": p["l"],
                                        "m": int(round(p.get("m", 1))), "nf": int(p.get("nf", 1))}
    walk(cell, "", {})
    return devs


# ---------------------------------------------------------------- placement (fingers in rows)


def fingers(dev: dict) -> tuple[int, float]:
    """(count, finger width): m units of nf fingers, each unit split further if wider than the
    device's max finger width; the input pair (long L) gets wider fingers, a multiple of 4 per
    side so its two rows hold ABBA/BAAB with the same count."""
    max_w, step = (9.0, 4) if dev["l"] >= 1.0 and dev["w"] > 50 else (MAX_FINGER_W, 1)
    per = max(dev["nf"], math.ceil(dev["w"] / dev["nf"] / max_w / step - 1e-9) * step * dev["nf"])
    return dev["m"] * per, dev["w"] / per


def abba(a: str, b: str, n: int, start_b: bool = False) -> list[str]:
    """2n fingers of A and B in ABBA order (n each), so both have the same centroid."""
    pat = "BAAB" if start_b else "ABBA"
    return [(a if pat[i % 4] == "A" else b) for i in range(2 * n)]


def plan_ota(devs: dict) -> list[dict]:
    """Rows bottom to top. Each row: {"type": n|p, "fingers": [device names]}."""
    nt, wt = fingers(devs["XMtail"])
    ns, _ = fingers(devs["XMs1"])
    ncn, _ = fingers(devs["XMcn1"])
    nin, _ = fingers(devs["XMin1"])
    ntop, _ = fingers(devs["XMtop1"])
    ncp, _ = fingers(devs["XMcp1"])
    sw = [f"XS{i}_XM" for i in (3, 1, 5, 7, 4, 2, 6, 8)]  # chains outp-bsp-vcm-bsn-outn, cmfb-tsp-vbp-tsn-cmfb
    half_in, half_top = nin // 2, ntop // 2
    return [
        {"type": "n", "fingers": [s + "n" for s in sw]},
        {"type": "n", "fingers": ["XMtail"] * (nt // 2)},
        {"type": "n", "fingers": ["XMtail"] * (nt - nt // 2)},
        {"type": "n", "fingers": abba("XMs1", "XMs2", ns) + ["XMcn1"] * ncn + ["XMcn2"] * ncn},
        {"type": "n", "fingers": abba("XMin1", "XMin2", half_in)},
        {"type": "n", "fingers": abba("XMin1", "XMin2", nin - half_in, start_b=True)},
        {"type": "p", "fingers": ["XMcp1"] * ncp + ["XMcp2"] * ncp},
        {"type": "p", "fingers": abba("XMtop1", "XMtop2", half_top + half_top % 2)},
        {"type": "p", "fingers": abba("XMtop1", "XMtop2", ntop - half_top - half_top % 2,
                                      start_b=True)},
        {"type": "p", "fingers": [s + "p" for s in sw]},
    ]


def plan_bias(devs: dict) -> list[dict]:
    n = [d for d in devs if devs[d]["kind"] == "n"]
    p = [d for d in devs if devs[d]["kind"] == "p"]
    rows = [{"type": "n", "fingers": sum(([d] * fingers(devs[d])[0] for d in n), [])},
            {"type": "p", "fingers": sum(([d] * fingers(devs[d])[0] for d in p), [])}]
    return rows


# ---------------------------------------------------------------- geometry


def sn(v: float) -> float:
    return round(v / GRID) * GRID


class Lay:
    """Rectangles and ports; emitted in paint order (residue layers before their contacts)."""
    ORDER = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "ndc", "pdc", "psc", "nsc", "pc",
             "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "capm", "mimcc"]

    def __init__(self):
        self.rects: list[tuple] = []
        self.ports: list[tuple] = []
        self.labels: list[tuple] = []   # internal nets: named in the extraction (benches probe them)

    def r(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, sn(min(x1, x2)), sn(min(y1, y2)), sn(max(x1, x2)), sn(max(y1, y2))))

    def sq(self, layer, x, y, s):
        self.r(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def bbox(self, layers=None):
        rs = [r for r in self.rects if layers is None or r[0] in layers]
        return (min(r[1] for r in rs), min(r[2] for r in rs), max(r[3] for r in rs), max(r[4] for r in rs))

    def tcl(self) -> str:
        rs = sorted(self.rects, key=lambda r: self.ORDER.index(r[0]))
        lines = [f"R {l} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}" for l, x1, y1, x2, y2 in rs]
        lines += [f"P {n} {l} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}" for n, l, x1, y1, x2, y2 in self.ports]
        lines += [f"N {n} {l} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}" for n, l, x1, y1, x2, y2 in self.labels]
        return "\n".join(lines) + "\n"


# rule-derived dimensions (um), with margin over the kit's values
SD = 0.34        # S/D contact region between gates (licon 0.17 + 2 x licon-to-gate 0.055, + margin)
CT = 0.17        # licon / mcon
M1C = 0.26       # met1 column (holds via1 as Magic draws it, 0.26)
V1, V2, V3 = 0.26, 0.28, 0.32   # via1/2/3 tiles as Magic draws them (cut + enclosure)
TRK_W, TRK_P = 0.30, 0.70       # met2 track width / pitch
TRUNK_W, TRUNK_P = 0.30, 1.00   # met3 trunk width / pitch
PAD = 0.50       # met2/met3/met4 pads around via2/via3
TAP_W = 0.50
RING_W = 0.60


def strips(row: dict, devs: dict) -> list[dict]:
    """Split a row's finger list into diffusion strips: consecutive fingers share a strip when
    they have equal W and L and share a net; sd[i], sd[i+1] are the nets left/right of finger i."""
    out = []
    fl = row["fingers"]
    for i, f in enumerate(fl):
        d = devs[f]
        w = sn(fingers(d)[1])
        nets = {d["d"], d["s"]}
        st = out[-1] if out else None
        if st and st["w"] == w and st["l"] == d["l"] and st["sd"][-1] in nets:
            cur = st["sd"][-1]
        else:
            nxt = devs[fl[i + 1]] if i + 1 < len(fl) else None
            shared = nets & {nxt["d"], nxt["s"]} if nxt else set()
            cur = (nets - shared).pop() if shared and len(nets - shared) == 1 else d["d"]
            st = {"w": w, "l": d["l"], "sd": [cur], "g": [], "dev": []}
            out.append(st)
        st["sd"].append(d["s"] if cur == d["d"] else d["d"])
        st["g"].append(d["g"])
        st["dev"].append(f)
    return out


def draw_cell(cell: str, rows: list[dict], devs: dict, pins: list[str],
              ring_gap_um: float = 0.0) -> tuple[Lay, dict]:
    """Geometry of the whole cell. ring_gap_um > 0 plants a fault: a gap cut into the outer
    guard ring's right side (every layer of the ring)."""
    L = Lay()
    x0 = 0.0
    y = 0.0
    chan = []       # (kind, y_of_first_track, nets in order, {net: [x of drops]}, direction)
    row_boxes = []
    well_rows = []
    for ri, row in enumerate(rows):
        st = strips(row, devs)
        tp = row["type"]
        diff, cont, tap, tapc = ("ndiff", "ndc", "psd", "psc") if tp == "n" else ("pdiff", "pdc", "nsd", "nsc")
        body = devs[st[0]["dev"][0]]["b"]
        wmax = max(s["w"] for s in st)
        gnets = list(dict.fromkeys(g for s in st for g in s["g"]))
        # gate channel below the row
        yg0 = y + 0.5 + TRK_W / 2
        yb = sn(yg0 + (len(gnets) - 1) * TRK_P + TRK_W / 2 + 1.0)
        gdrops: dict[str, list] = {n: [] for n in gnets}
        sdrops: dict[str, list] = {}
        x = x0
        tapcols = []
        for side in ("left", "strips", "right"):
            if side == "strips":
                for s in st:
                    nf = len(s["g"])
                    w, l = s["w"], s["l"]
                    L.r(diff, x, yb, x + nf * (l + SD) + SD, yb + w)
                    for i in range(nf + 1):
                        cx = x + SD / 2 + i * (l + SD)
                        L.r(cont, cx - CT / 2, yb + 0.06, cx + CT / 2, yb + w - 0.06)
                        L.r("li", cx - CT / 2, yb - 0.04, cx + CT / 2, yb + w + 0.04)
                        L.r("mcon", cx - CT / 2, yb + 0.06, cx + CT / 2, yb + w - 0.06)
                        sdrops.setdefault(s["sd"][i], []).append(cx)
                    for i in range(nf):
                        gx = x + SD + i * (l + SD)
                        gc = gx + l / 2
                        pw = max(l, 0.27)
                        L.r("poly", gx, yb - 0.30, gx + l, yb + w + 0.15)
                        L.r("poly", gc - pw / 2, yb - 0.60, gc + pw / 2, yb - 0.27)
                        L.sq("pc", gc, yb - 0.435, CT)
                        L.r("li", gc - CT / 2, yb - 0.6, gc + CT / 2, yb - 0.27)
                        L.sq("mcon", gc, yb - 0.435, CT)
                        gdrops[s["g"][i]].append(gc)
                    x += nf * (l + SD) + SD + 0.7
                x -= 0.7
            else:
                if side == "right":
                    x += 0.5
                tx = x + TAP_W / 2
                L.r(tap, x, yb, x + TAP_W, yb + wmax)
                L.r(tapc, tx - CT / 2, yb + 0.12, tx + CT / 2, yb + wmax - 0.12)
                L.r("li", tx - CT / 2, yb + 0.02, tx + CT / 2, yb + wmax - 0.02)
                L.r("mcon", tx - CT / 2, yb + 0.12, tx + CT / 2, yb + wmax - 0.12)
                sdrops.setdefault(body, []).append(tx)
                tapcols.append(tx)
                x += TAP_W + (0.5 if side == "left" else 0)
        xr = x
        sdnets = list(dict.fromkeys(sdrops))
        ys0 = sn(yb + wmax + 0.6 + TRK_W / 2)
        chan.append(("g", yg0, gnets, gdrops, yb - 0.435))
        chan.append(("s", ys0, sdnets, sdrops, yb))
        ytop = ys0 + (len(sdnets) - 1) * TRK_P + TRK_W / 2 + 0.5
        row_boxes.append((x0, y, xr, ytop))
        if tp == "p":
            well_rows.append(ri)
        y = sn(ytop)
        # space for the n-tap ring + well edge between the n and p regions
        if ri + 1 < len(rows) and rows[ri + 1]["type"] != tp:
            y = sn(y + 4.0)
    # ---- tracks and drops
    trunk_nets = set(pins)
    uses: dict[str, int] = {}
    for kind, y0, nets, drops, yref in chan:
        for n in nets:
            uses[n] = uses.get(n, 0) + 1
    trunk_nets |= {n for n, k in uses.items() if k > 1}
    caps = {k: d for k, d in devs.items() if d["kind"] == "c"}
    for d in caps.values():
        trunk_nets |= {d["top"], d["bot"]}
    trunk_order = sorted(trunk_nets, key=lambda n: (n not in pins, pins.index(n) if n in pins else 0, n))
    rows_r = max(b[2] for b in row_boxes)
    xt0 = sn(rows_r + 3.0)
    trunk_x = {n: sn(xt0 + i * TRUNK_P) for i, n in enumerate(trunk_order)}
    ylo = min(b[1] for b in row_boxes)
    yhi = max(b[3] for b in row_boxes)
    labelled: set[str] = set()
    for kind, y0, nets, drops, yref in chan:
        for t, n in enumerate(nets):
            ty = sn(y0 + t * TRK_P) if kind == "s" else sn(y0 + (len(nets) - 1 - t) * TRK_P)
            xs = drops[n]
            xe = trunk_x.get(n, max(xs))
            L.r("m2", min(xs) - 0.25, ty - TRK_W / 2, max(xe, max(xs)) + 0.25, ty + TRK_W / 2)
            if n not in pins and n not in labelled and re.fullmatch(r"[a-z][a-z0-9_]*", n):
                labelled.add(n)
                L.labels.append((n, "m2", min(xs) - 0.25, ty - TRK_W / 2, min(xs) + 0.25, ty + TRK_W / 2))
            for cx in xs:
                if kind == "s":
                    L.r("m1", cx - M1C / 2, yref, cx + M1C / 2, ty + V1 / 2 + 0.06)
                else:
                    L.r("m1", cx - M1C / 2, ty - V1 / 2 - 0.06, cx + M1C / 2, yref + 0.145)
                L.sq("via1", cx, ty, V1)
            if n in trunk_x:
                L.sq("m2", xe, ty, PAD)
                L.sq("m3", xe, ty, PAD)
                L.sq("via2", xe, ty, V2)
    # ---- n-well with n-tap ring around the p rows (avdd)
    avdd, avss = "avdd", "avss"
    rings = {}
    if well_rows:
        px1 = min(row_boxes[i][0] for i in well_rows) - 1.5
        py1 = min(row_boxes[i][1] for i in well_rows) - 1.5
        px2 = max(row_boxes[i][2] for i in well_rows) + 1.5
        py2 = max(row_boxes[i][3] for i in well_rows) + 1.0
        _ring(L, "nsd", "nsc", px1, py1, px2, py2)
        L.r("nwell", px1 - 0.4, py1 - 0.4, px2 + 0.4, py2 + 0.4)
        rings["n"] = (px1, py1, px2, py2)
        # ring -> avdd trunk at the ring's bottom-right corner (no track at that height)
        cy = py1 + RING_W / 2
        L.sq("via1", px2 - RING_W / 2, cy, V1)
        L.r("m2", px2 - RING_W / 2 - 0.25, cy - TRK_W / 2, trunk_x[avdd] + 0.25, cy + TRK_W / 2)
        L.sq("m2", trunk_x[avdd], cy, PAD)
        L.sq("m3", trunk_x[avdd], cy, PAD)
        L.sq("via2", trunk_x[avdd], cy, V2)
    # ---- MiMs right of the trunks, reached on met4
    xc = sn(max(trunk_x.values()) + 2.5)
    ycap = ylo + 2.0
    ywire = []
    for k, d in sorted(caps.items()):
        c = d["w"]
        cx0 = xc + 2.2
        L.r("m3", cx0 - 0.2, ycap - 0.2, cx0 + c + 0.2, ycap + c + 0.2)
        L.r("m3", cx0 - 2.2, ycap - 0.2, cx0, ycap + 0.6)         # bottom plate contact tab
        L.r("capm", cx0, ycap, cx0 + c, ycap + c)
        L.r("m4", cx0, ycap, cx0 + c, ycap + c)
        L.r("mimcc", cx0 + 0.3, ycap + 0.3, cx0 + c - 0.3, ycap + c - 0.3)
        bx, by = cx0 - 1.8, ycap + 0.2
        L.sq("via3", bx, by, V3)
        L.sq("m3", bx, by, PAD)
        L.r("m4", trunk_x[d["bot"]] - PAD / 2, by - PAD / 2, bx + PAD / 2, by + PAD / 2)
        ty = ycap + c - 0.3
        L.r("m4", trunk_x[d["top"]] - PAD / 2, ty - 0.3, cx0, ty + 0.3)
        for n, yy in ((d["bot"], by), (d["top"], ty)):
            L.sq("m3", trunk_x[n], yy, PAD)
            L.sq("via3", trunk_x[n], yy, V3)
        ywire += [by, ty]
        ycap = sn(ycap + c + 3.0)
    yhi = max(yhi, ycap)
    # ---- trunks (met3), port labels at their top ends
    for n, tx in trunk_x.items():
        L.r("m3", tx - TRUNK_W / 2, ylo - (2.0 if n == avss else 0), tx + TRUNK_W / 2, yhi)
        if n in pins:
            L.ports.append((n, "m3", tx - TRUNK_W / 2, yhi - 0.6, tx + TRUNK_W / 2, yhi))
    # ---- outer p-tap guard ring (avss) around everything
    bx1, by1, bx2, by2 = L.bbox()
    ox1, oy1, ox2, oy2 = bx1 - 1.5, ylo - 3.5, bx2 + 1.5, by2 + 1.5
    _ring(L, "psd", "psc", ox1, oy1, ox2, oy2, gap=ring_gap_um)
    rings["p"] = (ox1, oy1, ox2, oy2)
    cy = oy1 + RING_W / 2
    L.sq("via1", trunk_x[avss], cy, V1)
    L.sq("m2", trunk_x[avss], cy, PAD)
    L.sq("m3", trunk_x[avss], cy, PAD)
    L.sq("via2", trunk_x[avss], cy, V2)
    L.r("m3", trunk_x[avss] - TRUNK_W / 2, cy, trunk_x[avss] + TRUNK_W / 2, ylo)
    return L, {"rings": rings, "trunks": trunk_x, "rows": row_boxes}


def _ring(L: Lay, tap: str, tapc: str, x1, y1, x2, y2, gap: float = 0.0):
    """Closed tap ring (diffusion + contact + li + mcon + met1), RING_W wide, outer box given.
    gap > 0 cuts every layer of the right side over that length (planted fault)."""
    w = RING_W
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2)]
    ym = (y1 + y2) / 2
    if gap > 0:
        sides += [(x2 - w, y1, x2, ym - gap / 2), (x2 - w, ym + gap / 2, x2, y2)]
    else:
        sides.append((x2 - w, y1, x2, y2))
    for a, b, c, d in sides:
        L.r(tap, a, b, c, d)
        L.r("m1", a, b, c, d)
        i = (w - CT) / 2
        L.r(tapc, a + i, b + i, c - i, d - i)
        L.r("li", a, b, c, d)
        L.r("mcon", a + i, b + i, c - i, d - i)


# ---------------------------------------------------------------- build, DRC, LVS


def build(cell: str, out_dir: Path = OUT_DIR, ring_gap_um: float = 0.0,
          size_scale: dict | None = None, open_net: str | None = None, gds: bool = True) -> dict:
    """Generate `cell` into out_dir. Faults for tests (only ever into build/): size_scale
    {device: factor} scales a device's W in the layout; open_net cuts that net's trunk."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    devs = devices(cell)
    for k, f in (size_scale or {}).items():
        devs[k] = {**devs[k], "w": devs[k]["w"] * f}
    pins = parse_netlist(NETLIST[cell])[cell]["pins"]
    rows = plan_ota(devs) if cell == "welkin_ota" else plan_bias(devs)
    L, info = draw_cell(cell, rows, devs, pins, ring_gap_um)
    if open_net:   # erase a slice of the net's trunk between its lowest and next connection
        tx = info["trunks"][open_net]
        ys = sorted(r[2] for r in L.rects if r[0] == "via2" and abs((r[1] + r[3]) / 2 - tx) < 1e-6)
        info["erase"] = (tx - 0.3, ys[0] + 0.3, tx + 0.3, ys[1] - 0.3)
    plan = out_dir / f"{cell}_plan.tcl"
    plan.write_text(L.tcl() + ("E m3 %.3f %.3f %.3f %.3f\n" % info["erase"] if open_net else ""))
    for f in out_dir.glob(f"{cell}.*"):
        f.unlink()
    out = run_magic(f"set plan_file {{{plan}}}\nset cell {cell}\nset write_gds {int(gds)}\n"
                    f"source {{{GENERATOR[cell]}}}", out_dir)
    m = re.search(rf"^BBOX {cell} ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)$", out, re.M)
    if not m:
        raise RuntimeError(f"no BBOX from the generator:\n{out[-2000:]}")
    x1, y1, x2, y2 = map(float, m.groups())
    info.update(cell=cell, bbox_um=(x1, y1, x2, y2), area_um2=round((x2 - x1) * (y2 - y1), 1),
                dir=str(out_dir))
    return info


def lvs_netgen(cell: str, work: Path) -> dict:
    """Extract `cell` in work/ and compare it in netgen (welkin.layout.lvs.run_netgen) with the
    cell netlist, {expr} evaluated (it keeps the MiMs and the welkin_ota_sw hierarchy, which
    netgen flattens). Pass: "match" (match uniquely, no property error, no "do not match")."""
    from welkin.layout.lvs import run_netgen
    from welkin.layout.verify import extract
    work = Path(work).resolve()
    lay = extract([cell], work)[cell]
    sch = work / f"{cell}.sch.spice"
    sch.write_text(evaluated_spice(NETLIST[cell]))
    res = run_netgen(lay, sch, cell, work / f"{cell}.lvs.txt")
    res["match"] = res["pass"]
    return res


@kit.main_guard
def main():
    from welkin.layout.verify import drc, drc_clean
    from welkin.layout.guardring import check_ring
    summary = {}
    for cell in ("welkin_bias", "welkin_ota"):
        info = build(cell)
        r = drc([cell], OUT_DIR)[cell]
        lv = lvs_netgen(cell, OUT_DIR)
        ring = check_ring(cell, OUT_DIR)
        summary[cell] = {"area_um2": info["area_um2"], "bbox_um": info["bbox_um"],
                         "drc_total": r["total"], "drc_why": r["why"], "lvs_match": lv["match"],
                         "guard_ring": ring}
        print(f"{cell}: area {info['area_um2']} um2, DRC {r['total']} {r['why'] or ''}, "
              f"LVS {'match' if lv['match'] else 'FAIL'} ({lv['report']}), ring {ring['ok']}")
    (OUT_DIR / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    return 0 if all(s["drc_total"] == 0 and s["lvs_match"] and s["guard_ring"]["ok"]
                    for s in summary.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())

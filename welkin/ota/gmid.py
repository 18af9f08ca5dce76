"""gm/Id tables of the kit devices by an ngspice DC sweep (tt, 27 C), written to build/ota/.

One table per device type and length: vgs, id/W, gm/Id, gds/Id, cgg/W, vth at |vds| = vds.
The sizing script interpolates these; nothing here retypes a datasheet number.
"""
from __future__ import annotations

import numpy as np

from welkin.ngspice import BUILD, run_deck
from welkin.kit import sim_model_lib

OUT = BUILD / "ota" / "gmid"
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
W = 10.0  # um; densities are per um of width
DEVS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def _deck(dev: str, l_um: float, vds: float) -> str:
    sub = DEVS[dev]
    m = f"@m.xm1.m{sub}"
    # pfet: source at the supply node so all sweep values stay positive magnitudes.
    if dev == "nfet":
        body = f"XM1 d g 0 0 {sub} W={W} L={l_um} nf=1\nVD d 0 {vds}\nVG g 0 0\n"
    else:
        body = f"XM1 d g s s {sub} W={W} L={l_um} nf=1\nVS s 0 1.8\nVD d 0 {1.8 - vds}\nVG g 0 0\n"
    gate = "v(g)" if dev == "nfet" else "1.8-v(g)"
    return f"""* gm/Id sweep {dev} L={l_um}
.lib "{sim_model_lib()}" tt
.temp 27
{body}.save {m}[id] {m}[gm] {m}[gds] {m}[cgg] {m}[vth] g
.control
dc VG 0 1.8 0.01
let vgs = {gate}
let idd = abs({m}[id])
wrdata table.txt vgs idd {m}[gm] {m}[gds] {m}[cgg] {m}[vth]
.endc
.end
"""


def table_path(dev: str, l_um: float) -> "Path":
    return OUT / f"{dev}_l{l_um:g}.npz"


def generate(vds: float = 0.6) -> list:
    out = []
    for dev in DEVS:
        for l_um in LENGTHS:
            folder = OUT / f"{dev}_l{l_um:g}"
            r = run_deck(_deck(dev, l_um, vds), folder, name="sweep")
            raw = np.loadtxt(folder / "table.txt")
            # wrdata writes x,y pairs per vector: take every odd column
            vgs, idd, gm, gds, cgg, vth = (raw[:, 2 * k + 1] for k in range(6))
            if dev == "pfet":
                vgs = vgs[::-1]; idd = idd[::-1]; gm = gm[::-1]; gds = gds[::-1]; cgg = cgg[::-1]; vth = vth[::-1]
            ok = idd > 1e-12
            np.savez(table_path(dev, l_um), vgs=vgs[ok], id_w=idd[ok] / W, gm_id=gm[ok] / idd[ok],
                     gds_id=gds[ok] / idd[ok], cgg_w=np.abs(cgg[ok]) / W, vth=np.abs(vth[ok]),
                     vds=vds, l_um=l_um)
            out.append(table_path(dev, l_um))
            assert r.returncode == 0, r.stdout[-2000:]
    return out


def _table(dev: str, l_um: float):
    """The table, swept first on a fresh machine (build/ is not committed)."""
    if not all(table_path(d, l).exists() for d in DEVS for l in LENGTHS):
        generate()
    return np.load(table_path(dev, l_um))


def lookup(dev: str, l_um: float, gm_id: float) -> dict:
    """Device quantities at a gm/Id on the strong-inversion side of the table."""
    t = _table(dev, l_um)
    g = t["gm_id"]
    # Walk down from the top of the vgs sweep while gm/Id rises: the strong/moderate branch
    # (the deep-subthreshold tail of the pfet table is not monotonic).
    k = len(g) - 1
    while k > 0 and g[k - 1] > g[k]:
        k -= 1
    gs = g[k:][::-1]
    if not gs[0] <= gm_id <= gs[-1]:
        raise ValueError(f"{dev} L={l_um}: gm/Id {gm_id} outside {gs[0]:.1f}..{gs[-1]:.1f}")
    pick = lambda key: float(np.interp(gm_id, gs, t[key][k:][::-1]))
    return {key: pick(key) for key in ("vgs", "id_w", "gds_id", "cgg_w", "vth")}


if __name__ == "__main__":
    for p in generate():
        print(p)


def id_w_at_vgs(dev: str, l_um: float, vgs: float) -> float:
    """Current density (A/um) of a device at |vgs| (for bias diodes that must give a voltage)."""
    t = _table(dev, l_um)
    return float(np.interp(vgs, t["vgs"], t["id_w"]))

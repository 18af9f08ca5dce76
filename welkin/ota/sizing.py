"""Size the folded-cascode OTA and its bias from gm/Id tables; write design/welkin_ota_sizes.yaml.

Targets (GB, load) come from the `ota:` section of design/welkin_biquad_design.yaml. Choices made
here (the gm/Id of each role, lengths, the unit current) are the design decisions, stated once:
- nMOS input pair: at the 0.9 V input CM a pMOS pair would need |Vgs| ~ 1.05 V (pfet gm/Id = 14,
  L = 0.5) plus a tail, i.e. a source above avdd; the nfet gives gm/Id = 18 at 1.5 uA/um (L = 0.5)
  against 0.016 uA/um for a pfet at the same gm/Id (deep subthreshold, 100x the width per gm).
- every current source is an integer multiple of one unit device so mirror ratios are exact.
- the nMOS tail and sinks set the currents; the SC-CMFB drives the top pMOS, so their mirror error
  (low Vds) moves the output CM by a few mV instead of starving the output branch.
- noise (the spec's output-noise row binds, not GB): by .noise breakdown the input pair's flicker
  and thermal noise dominate, then sinks and top sources; hence the long pair and low-gm/Id sources.
"""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from welkin.ota import gmid

from welkin.paths import ROOT
DESIGN = ROOT / "design" / "welkin_biquad_design.yaml"
OUT = ROOT / "design" / "welkin_ota_sizes.yaml"

CHOICES = dict(
    gb_margin=1.4,        # GB design margin for ss/85 C (gm/Id falls with temperature) and parasitics
    i_unit=5e-6,          # unit current of every mirror (A)
    # output-branch current (A): a falling output slews on its sink alone; 10 uA failed 0.1 % at the
    # 0.2 V settling step. 15 uA settled in the schematic but not as laid out (extracted OTA at
    # ss_hot_low: 0.14 % left at 78.8 ns); 20 uA, inside the current budget.
    i_casc=20e-6,
    # Noise: the sky130 nfet's flicker noise dominates the input-referred density even at 1 MHz, so
    # the input pair is long (L = 1, W*L ~ 135 um2 against 30 at L = 0.5) in moderate/weak inversion.
    # Cgg ~ 0.6 pF per side lowers beta by ~7 %, inside the GB margin.
    gmid_in=21.0, l_in=1.0,
    # Current sources add (gm_src/gm_in) of their own noise: low gm/Id and long L (flicker ~ 1/(W*L)).
    gmid_nu=10.0, l_nu=2.0,   # nMOS tail/sinks/reference (vdsat ~0.2 V: the tail sits at ~0.25 V)
    gmid_pu=7.0, l_pu=1.0,    # pMOS top sources (gate on the CMFB node)
    gmid_cn=18.0, l_cn=0.5,   # nMOS cascodes: low Vgs leaves Vds across the sinks (the vbcn diode is minimum width)
    gmid_cp=14.0, l_cp=0.5,   # pMOS cascodes
    vm_n=0.35, vm_p=0.45,   # drain-source voltage kept across the sinks / top sources (V): vdsat + margin
    l_bias=2.0,           # cascode-bias diodes: long, so the width at 5 uA stays above minimum
    cc_um=6.0, cs_um=3.0,  # SC-CMFB sense / refresh MiM sides (um)
    sw_wn=0.42, sw_wp=0.84, sw_l=0.15,
)


def size(design: dict | None = None, ch: dict = CHOICES) -> dict:
    d = design or yaml.safe_load(DESIGN.read_text())
    ota = d["ota"]
    cu = d["cap_unit"]
    c_area = cu["c_f"] / (cu["w_um"] * cu["l_um"])  # MiM F/um2 from the hand analysis' unit cap
    c_cmfb = c_area * (ch["cc_um"] ** 2 + ch["cs_um"] ** 2)
    c_tot = ota["c_load_f"] + c_cmfb
    gm_in = ch["gb_margin"] * 2 * math.pi * ota["gbw_min_hz"] * c_tot
    iu = ch["i_unit"]
    i_in = math.ceil(gm_in / ch["gmid_in"] / iu) * iu
    i_top = i_in + ch["i_casc"]

    def w(dev, l, gm_id, i):
        return round(i / gmid.lookup(dev, l, gm_id)["id_w"] * 1e-6 / 1e-6, 2)

    w_in = w("nfet", ch["l_in"], ch["gmid_in"], i_in)
    wn_u = w("nfet", ch["l_nu"], ch["gmid_nu"], iu)
    wp_u = w("pfet", ch["l_pu"], ch["gmid_pu"], iu)
    ic = ch["i_casc"]
    w_cn = w("nfet", ch["l_cn"], ch["gmid_cn"], ic)
    w_cp = w("pfet", ch["l_cp"], ch["gmid_cp"], ic)
    # Wide-swing cascode biases: a diode of the cascode's length whose Vgs is the cascode's Vgs
    # plus the drain-source margin kept across the source below it.
    vg_cn = gmid.lookup("nfet", ch["l_cn"], ch["gmid_cn"])["vgs"] + ch["vm_n"]
    vg_cp = gmid.lookup("pfet", ch["l_cp"], ch["gmid_cp"])["vgs"] + ch["vm_p"]
    w_bcn = round(iu / gmid.id_w_at_vgs("nfet", ch["l_bias"], vg_cn), 2)
    w_bcp = round(iu / gmid.id_w_at_vgs("pfet", ch["l_bias"], vg_cp), 2)
    sizes = dict(
        w_in=w_in, l_in=ch["l_in"],
        wn_u=wn_u, ln_u=ch["l_nu"], wp_u=wp_u, lp_u=ch["l_pu"],
        m_tail=round(2 * i_in / iu), m_top=round(i_top / iu), m_sink=round(ic / iu),
        m_ref=2,  # the 10 uA reference diode = 2 units
        w_cn=w_cn, l_cn=ch["l_cn"], w_cp=w_cp, l_cp=ch["l_cp"],
        w_bcn=max(w_bcn, 0.42), w_bcp=max(w_bcp, 0.42), l_bias=ch["l_bias"],
        cc_um=ch["cc_um"], cs_um=ch["cs_um"],
        sw_wn=ch["sw_wn"], sw_wp=ch["sw_wp"], sw_l=ch["sw_l"],
    )
    info = dict(gm_in_target_s=gm_in, i_in_a=i_in, i_top_a=i_top, c_tot_f=c_tot,
                i_ota_a=2 * i_top, vg_cn=vg_cn, vg_cp=vg_cp)
    return {"ota_dev": sizes, "_info": info}


def write(out: Path = OUT) -> dict:
    s = size()
    info = s.pop("_info")
    hdr = ("# generated by welkin.ota.sizing from gm/Id tables and design/welkin_biquad_design.yaml"
           " ota: section; do not edit.\n# " + ", ".join(f"{k}={v:.4g}" for k, v in info.items()) + "\n")
    out.write_text(hdr + yaml.safe_dump(s, sort_keys=False))
    return s


if __name__ == "__main__":
    import sys
    if not gmid.table_path("nfet", 0.5).exists() or "--tables" in sys.argv:
        gmid.generate()
    print(yaml.safe_dump(write(), sort_keys=False))

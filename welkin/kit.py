"""Where the kit and the tools are. A missing PDK_ROOT, tool or kit file is one clear line."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path


class SetupError(RuntimeError):
    """Something the flow needs is missing; the message names it."""


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set (export PDK_ROOT=/path/to/pdks, holding sky130A)")
    pdk = os.environ.get("PDK", "sky130A")
    d = Path(root) / pdk
    if not d.is_dir():
        raise SetupError(f"kit not found: {d} (check PDK_ROOT and PDK)")
    return d


def kit_file(rel: str) -> Path:
    """A file of the kit by its path under $PDK_ROOT/$PDK; never copied into the repo."""
    p = pdk_dir() / rel
    if not p.exists():
        raise SetupError(f"kit file not found: {p}")
    return p


def model_lib() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


# The kit devices the blocks use: the simulation library holds only their models.
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1")
# Model files of the kit's library sections that hold none of DEVICES (bipolar, diodes, resistors,
# the legacy discrete corners): the simulation library leaves them out.
_UNUSED = ("continuous/models_bjt.spice", "continuous/models_diodes.spice",
           "continuous/models_resistors.spice", "corners/", "rescap/")
_PRUNED = "continuous/models_fet.spice"


def _keep_subckts(text: str, keep) -> str:
    """text without the .subckt blocks whose name is not in keep (all else kept as it stands)."""
    out, skip = [], False
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            skip = t[1] not in keep
        if not skip:
            out.append(line)
        if t and t[0].lower() == ".ends":
            skip = False
    return "\n".join(out) + "\n"


def sim_model_lib() -> Path:
    """The kit's combined library with the same sections and parameters, reduced to the models of
    DEVICES, written under build/kit/ from the kit files (never committed): ngspice reads it in
    about a second against ~4 s for the whole library. tests/test_corners.py holds it equal to
    the kit's library on every device."""
    from welkin.paths import BUILD
    src = model_lib()
    base = src.parent
    out = BUILD / "kit" / f"{pdk_dir().name}.sim.lib.spice"
    fets = out.parent / "models_fet.sim.spice"
    if out.exists() and out.stat().st_mtime >= src.stat().st_mtime:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = fets.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(_keep_subckts((base / _PRUNED).read_text(), DEVICES))
    os.replace(tmp, fets)
    lines = []
    for line in src.read_text().splitlines():
        t = line.split()
        if t and t[0].lower() == ".include":
            rel = t[1].strip('"')
            if rel.startswith(_UNUSED):
                continue
            line = f'.include "{fets if rel == _PRUNED else base / rel}"'
        lines.append(line)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    os.replace(tmp, out)
    return out


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise SetupError(f"tool not found on PATH: {name}")
    return p


def main_guard(fn):
    """Run fn(); turn a SetupError into one line on stderr and exit code 2."""
    def wrapper(*a, **k):
        try:
            return fn(*a, **k)
        except SetupError as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(2)
    return wrapper

"""Run one ngspice bench in batch mode in its own folder under build/ and read its data lines.

Convention for every bench: the .control block prints one line per result,
    RESULT <name> <value>
(after `let` fallbacks set before each `meas`, so a failed measurement prints a number that fails
the check rather than nothing). Optional vectors for plots are written with `wrdata` into the run
folder. Benches never `plot`.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from welkin.kit import sim_model_lib, tool

from welkin.paths import BUILD

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads={threads}
option klu
"""

_RESULT = re.compile(r"^\s*RESULT\s+(\S+)\s+(\S+)")


@dataclass
class Run:
    folder: Path
    results: dict[str, float]
    stdout: str
    returncode: int


def corner_header(lib: str, temperature: float, vdd: float, seed: int | None = None) -> str:
    """Netlist lines that select a kit corner, the temperature and the supply parameter."""
    lines = [f'.lib "{sim_model_lib()}" {lib}', f".temp {temperature}", f".param vdd={vdd}"]
    if seed is not None:
        # Only .option seed made runs repeatable on this kit (shared/toolchain.md).
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def parse_results(text: str) -> dict[str, float]:
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _RESULT.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = math.nan
    return out


def run_deck(deck: str, folder: Path | str, name: str = "bench", threads: int | None = None,
             timeout: float = 1800) -> Run:
    """Write deck to folder/name.spice with a .spiceinit beside it, run ngspice -b there."""
    folder = Path(folder)
    if not folder.is_absolute():
        folder = BUILD / folder
    folder.mkdir(parents=True, exist_ok=True)
    threads = threads or int(os.environ.get("WELKIN_THREADS", "2"))
    (folder / ".spiceinit").write_text(SPICEINIT.format(threads=threads))
    (folder / f"{name}.spice").write_text(deck)
    p = subprocess.run([tool("ngspice"), "-b", f"{name}.spice"], cwd=folder, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + "\n" + p.stderr
    (folder / f"{name}.log").write_text(log)
    return Run(folder, parse_results(p.stdout), log, p.returncode)

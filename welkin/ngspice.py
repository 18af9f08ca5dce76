"""Run one ngspice bench in batch mode in its own folder under build/ and read its data lines.

Convention for every bench: the .control block prints one line per result,
    echo "RESULT <name> $&<vector>"
and sets no numeric fallback before a `meas`: a measurement that failed prints no number, and
parse_results/run_deck read it as NaN, never as 0 or -1 (any number is held against a limit and
can pass it: a fallback of -1 uA passes "<= 300 uA"). What ngspice 45 does (measured, and held by
tests/test_nan.py):
- a `meas` that finds nothing (`find ... at=` outside the run, a `when` never crossed) makes no
  vector and leaves one that exists as it was: a value set before it (a fallback, or the previous
  pass of a loop) is printed. So: no `let x = <number>` before `meas x`, and `unlet x` at the top
  of each loop pass.
- `$&x` of a vector that does not exist expands to nothing ("Error: &x: no such variable." on
  stderr): the line reads `RESULT <name>` with no value.
- `let y = f(x)` with x missing fails ("RHS invalid") and leaves y unset, or at its old value: the
  same rule. 0/0 and log(-1) fail the same way (no NaN vector is made).
- a `meas ... avg/max/min/integ/rms from= to=` window past the end of the run does NOT fail:
  ngspice clamps it at the last time point and reads 0 when the whole window is past it (a supply
  current of 0 uA). Benches hold such a window to the run first:
  `let tend = time[length(time)-1]` and `if t_win0 >= 0 & t_win1 <= tend * 1.000001 & t_win0 < t_win1`
  around the meas (an `if` whose condition reads a missing vector takes its else branch).
- `meas ... when v=x` with no rise/fall/cross reads 0 (no failure) when v is missing: every `when`
  carries one (cross=1 is the first crossing).
- a vector lives in the plot it was made in (a `let` before any analysis: the const plot, seen
  from every plot), and an analysis that fails leaves the previous plot current, whose vectors
  would then be read as this analysis' ones: a bench makes an empty plot current (`setplot new`)
  before an analysis that follows another, and prints each figure from its own analysis' plot.
- a node's voltage is a vector of the node's name: a result vector named as a node (`sp`,
  `ibias`) prints the node when its `let` fails. Result vectors take names no node has.
run_deck lists in Run.missing every result the deck announces (an `echo RESULT <name>` line of its
.control block with a fixed name, outside any `if` or `while`) that was not printed, and every
printed result whose value is missing or not a finite number; it puts NaN in Run.results for each
and prints one line per missing result to stderr naming the bench, the folder and the result.
Optional vectors for plots are written with `wrdata` into the run folder. Benches never `plot`.
"""
from __future__ import annotations

import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from welkin.kit import sim_model_lib, tool

from welkin.paths import BUILD

# One thread, always, in every run folder: runs go side by side one per core (welkin/runner.py),
# and a second thread gained ~10 % on the block transient where a second run gains ~100 %.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
option klu
"""

# a printed result: the value may be absent (a failed meas prints "RESULT <name>" and nothing more)
_RESULT = re.compile(r"^\s*RESULT[ \t]+(\S+)(?:[ \t]+(\S+))?")
# a RESULT line of the deck's .control block, quoted or not
_ECHO = re.compile(r"""^echo[ \t]+"?RESULT[ \t]+([^\s"]+)""", re.I)


@dataclass
class Run:
    folder: Path
    results: dict[str, float]
    stdout: str
    returncode: int
    # results the deck announced (or printed) with no number: NaN in results
    missing: list[str] = field(default_factory=list)


def corner_header(lib: str, temperature: float, vdd: float, seed: int | None = None) -> str:
    """Netlist lines that select a kit corner, the temperature and the supply parameter."""
    lines = [f'.lib "{sim_model_lib()}" {lib}', f".temp {temperature}", f".param vdd={vdd}"]
    if seed is not None:
        # Only .option seed made runs repeatable on this kit (shared/toolchain.md).
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def _number(text: str | None) -> float:
    """A printed value as a finite float, else NaN (nothing printed, a word, inf or nan)."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        return math.nan
    return v if math.isfinite(v) else math.nan


def parse_results(text: str) -> dict[str, float]:
    """{name: value} of the RESULT lines of ngspice's output; a line with no number gives NaN."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _RESULT.match(line)
        if m:
            out[m.group(1)] = _number(m.group(2))
    return out


def announced(deck: str) -> list[str]:
    """Names of the results a deck always prints: `echo RESULT <name>` lines of its .control
    block whose name is fixed (no $ or {}) and that stand outside any `if` or `while` (a
    `foreach` or `repeat` body runs)."""
    names: list[str] = []
    stack: list[str] = []
    inside = False
    for raw in deck.splitlines():
        line = raw.strip()
        low = line.lower()
        if not inside:
            inside = low.startswith(".control")
            continue
        if low.startswith(".endc"):
            inside = False
            continue
        if not line or line.startswith(("*", "#")):
            continue
        word = low.split()[0]
        if word in ("if", "while", "foreach", "repeat", "dowhile"):
            stack.append(word)
        elif word == "end" and stack:
            stack.pop()
        m = _ECHO.match(line)
        if m and not any(k in ("if", "while") for k in stack):
            name = m.group(1)
            if not any(c in name for c in "${}") and name not in names:
                names.append(name)
    return names


def missing_results(deck: str, results: dict[str, float]) -> list[str]:
    """The announced results not printed, and the printed ones with no number (NaN)."""
    out = [n for n in announced(deck) if n not in results]
    return out + [n for n, v in results.items() if math.isnan(v) and n not in out]


def run_deck(deck: str, folder: Path | str, name: str = "bench") -> Run:
    """Write deck to folder/name.spice with a .spiceinit beside it, run ngspice -b there. No time
    limit: ngspice bounds itself by count (iterations per point, the time-step floor) and stops."""
    folder = Path(folder)
    if not folder.is_absolute():
        folder = BUILD / folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(deck)
    p = subprocess.run([tool("ngspice"), "-b", f"{name}.spice"], cwd=folder, capture_output=True,
                       text=True)
    log = p.stdout + "\n" + p.stderr
    (folder / f"{name}.log").write_text(log)
    results = parse_results(p.stdout)
    missing = missing_results(deck, results)
    for n in missing:
        results[n] = math.nan
        print(f"welkin.ngspice: bench {name} in {folder}: result {n} missing (no number printed: "
              f"a failed meas or let, or the run stopped), taken as NaN", file=sys.stderr)
    return Run(folder, results, log, p.returncode, missing)

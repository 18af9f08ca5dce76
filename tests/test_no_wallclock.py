"""No wall-clock limit anywhere: every run ends by its own count (ngspice's iteration limits, the
jobs of a plan), never by a timeout or a time budget. Measuring how long a run took is fine."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# (what, pattern, the files it applies to: None for all)
BUDGETS = [
    # a timeout given a value (None is no limit): keyword, assignment, default, mapping key, Tcl set
    ("timeout", re.compile(r"\b\w*timeout\w*\s*[?:+]?=(?!=)\s*(?!None\b)\S"
                           r"|\b\w*timeout\w*\s*:\s*[\w.|\[\] ]+=\s*(?!None\b)\S"
                           r"|[\"']\w*timeout\w*[\"']\s*:\s*(?!None\b)\S"
                           r"|\bset\s+\w*timeout\w*\s+\S", re.I), None),
    ("timeout option", re.compile(r"--timeout\b|\bmark\.timeout\b"), None),
    ("timeout command", re.compile(r"(?:^|[\s;&|(`])timeout\s+-?\w"), {".ci", "Makefile", ".mk", ".sh"}),
    ("alarm", re.compile(r"\bsignal\.alarm\b|\bsetitimer\b|\bSIGALRM\b"), None),
    ("deadline", re.compile(r"\bdeadline\b", re.I), None),
    ("clock compared", re.compile(r"(?:time|monotonic|perf_counter)\(\)\s*(?:-\s*\w+\s*)?[<>]=?\s*[\w.(]"
                                  r"|[<>]=?\s*(?:time\.)?(?:time|monotonic|perf_counter)\(\)"), None),
    ("Tcl after", re.compile(r"^\s*after\s+\d"), {".tcl"}),
]


def kind(path: str) -> str | None:
    """The file kinds searched: Python, Tcl, the Makefile and the CI scripts."""
    p = Path(path)
    if p.parts[0] == ".ci":
        return ".ci"
    if p.name == "Makefile" or p.suffix in (".mk", ".sh"):
        return p.suffix or "Makefile"
    return p.suffix if p.suffix in (".py", ".tcl") else None


def budgets(path: str, text: str) -> list[str]:
    """'path:line: what: the line' for each wall-clock limit in text."""
    k = kind(path)
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        for what, rx, kinds in BUDGETS:
            if (kinds is None or k in kinds) and rx.search(line):
                out.append(f"{path}:{n}: {what}: {line.strip()}")
    return out


def sources() -> list[str]:
    """Tracked and new (not ignored) files of the kinds searched; not this file, which holds the
    planted examples."""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.splitlines()
    me = Path(__file__).resolve().relative_to(ROOT).as_posix()
    return sorted(f for f in set(files) if kind(f) and f != me and (ROOT / f).is_file())


def test_no_wallclock_limit_in_sources():
    files = sources()
    assert {"welkin/runner.py", "welkin/ngspice.py", "Makefile", ".ci/run"} <= set(files)
    assert any(f.endswith(".tcl") for f in files)
    bad = [b for f in files for b in budgets(f, (ROOT / f).read_text(errors="replace"))]
    assert not bad, "wall-clock limits (bound by count instead):\n" + "\n".join(bad)


def test_planted_wallclock_limits_are_caught():
    """A copy of welkin/ngspice.py with a subprocess timeout planted, and one of each other kind."""
    src = (ROOT / "welkin" / "ngspice.py").read_text()
    old = 'capture_output=True,\n                       text=True)'
    assert src.count(old) == 1
    # the planted keyword is spelt in two pieces so this file itself holds no limit to find
    limit = "time" "out=1800"
    planted = src.replace(old, f'capture_output=True,\n                       text=True, {limit})')
    line = planted[:planted.index(limit)].count("\n") + 1
    assert budgets("welkin/ngspice.py", src) == []
    assert budgets("welkin/ngspice.py", planted) == [
        f"welkin/ngspice.py:{line}: timeout: text=True, {limit})"]
    caught = {
        "welkin/runner.py": "    finished, _ = wait(set(running), time" "out=HEARTBEAT_S)",
        "welkin/biquadsim/block.py": 'TIMEOUT = float(os.environ.get("WELKIN_BLOCK_TIMEOUT", "7200"))',
        "welkin/layout/caparray.py": "def run_magic(script: str, cwd: Path, timeout: float = 300) -> str:",
        "welkin/w.py": '    opts = {"timeout": 60}',
        "verif/Makefile": "TEST_TIMEOUT ?= 3600",
        "verif/x.tcl": "set timeout 60",
        "tests/test_x.py": "@pytest.mark.timeout(600)",
        "Makefile": "\ttimeout 3600 $(PY) -m pytest tests",
        ".ci/run": "timeout 2h make test",
        "welkin/x.py": "    signal.alarm(600)",
        "welkin/y.py": "    if time.time() - t0 > 600:",
        "welkin/z.py": "    while time.monotonic() < deadline:",
        "layout/x.tcl": "after 60000 {exit 1}",
    }
    for path, text in caught.items():
        assert budgets(path, "ok = 1\n" + text + "\n"), f"{path}: not caught: {text}"
    # not limits: no timeout, elapsed time reported, a fake's signature, words in prose
    for path, text in {
        "welkin/a.py": "    finished, _ = wait(set(running), return_when=FIRST_COMPLETED)",
        "welkin/b.py": '    print(f"done in {time.time() - t0:.0f} s")',
        "tests/c.py": "    def fake_magic(script, cwd, timeout=None):",
        "tests/e.py": "    def run(cmd, timeout: float | None = None):",
        "tests/f.py": "    assert p.timeout == 0",
        "layout/d.tcl": "# the route goes after 2 vias",
    }.items():
        assert budgets(path, text) == [], f"{path}: caught: {text}"

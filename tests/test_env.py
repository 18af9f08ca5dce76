"""A missing kit, tool or PDK_ROOT stops the flow with one line naming it (welkin/check_env.py,
run by every make target). The wrong kit is the made-up name `nokit`."""
import os
import subprocess
import sys

from welkin.paths import ROOT


def _check_env(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "welkin.check_env"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def _one_line(p: subprocess.CompletedProcess) -> str:
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and not p.stdout.strip(), (p.returncode, p.stdout, p.stderr)
    return lines[0]


def test_environment_passes_here():
    p = _check_env(dict(os.environ))
    assert p.returncode == 0 and not p.stderr.strip(), p.stderr


def test_kit_not_there_is_one_line():
    line = _one_line(_check_env(dict(os.environ, PDK="nokit")))
    assert line == f"error: kit not found: {os.environ['PDK_ROOT']}/nokit (check PDK_ROOT and PDK)", line


def test_pdk_root_unset_is_one_line():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    assert _one_line(_check_env(env)).startswith("error: PDK_ROOT is not set")


def test_tool_missing_is_one_line():
    """PATH holding no tool of the flow: the first one checked is named."""
    env = dict(os.environ, PATH=os.path.dirname(sys.executable))
    assert _one_line(_check_env(env)) == "error: tool not found on PATH: ngspice"


def test_make_target_stops_on_a_missing_kit():
    p = subprocess.run(["make", "-s", "check-env", "PDK=nokit"], cwd=ROOT, capture_output=True, text=True)
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("error:")]
    assert p.returncode != 0 and errors == [f"error: kit not found: {os.environ['PDK_ROOT']}/nokit "
                                            "(check PDK_ROOT and PDK)"], p.stderr

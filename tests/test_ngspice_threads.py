"""ngspice runs at one thread everywhere: every run folder's .spiceinit says so, whatever the
environment, and ngspice reads it."""
from welkin.ngspice import SPICEINIT, run_deck
from welkin.paths import BUILD

DECK = """* which thread count ngspice took from the folder's .spiceinit
V1 a 0 1
R1 a 0 1k
.control
op
echo "RESULT num_threads $num_threads"
.endc
.end
"""


def test_run_folder_spiceinit_says_one_thread(monkeypatch):
    # the variable that once set the count is not read
    monkeypatch.setenv("WELKIN_THREADS", "4")
    r = run_deck(DECK, BUILD / "tests" / "threads", name="threads")
    init = (r.folder / ".spiceinit").read_text()
    assert [ln for ln in init.splitlines() if "num_threads" in ln] == ["set num_threads=1"]
    assert init == SPICEINIT
    assert r.returncode == 0 and r.results == {"num_threads": 1.0}, r.stdout[-2000:]

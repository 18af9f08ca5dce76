import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# One ngspice thread per run in the tests, as in the runner: tests run simulations side by side, and
# the two planted block faults at two threads each took 925 s on 2 cores against 48 s on 6.
os.environ.setdefault("WELKIN_THREADS", "1")

"""Label the kit's process sections by what the devices do: drive current against tt."""
from __future__ import annotations

from welkin import bench


def device_currents(lib: str) -> dict[str, float]:
    c = {"name": lib, "lib": lib, "temperature": 27, "vdd": 1.8}
    r = bench.run("corner_id", c, tag=lib)
    return {"id_n": r.results.get("id_n", float("nan")), "id_p": r.results.get("id_p", float("nan"))}


def classify(tt: dict[str, float], other: dict[str, float], tol: float = 0.02) -> str:
    """Two letters, n then p: 's' slower (less current) than tt, 'f' faster, 't' within tol."""
    def one(k):
        r = other[k] / tt[k]
        return "f" if r > 1 + tol else ("s" if r < 1 - tol else "t")
    return one("id_n") + one("id_p")

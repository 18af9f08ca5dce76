"""Monte Carlo is repeatable: the same seed gives identical figures, another seed different ones."""
import math

from welkin import bench
from welkin import spec as specmod


def _mc(seed, tag):
    spec = specmod.load()
    r = bench.run("corner_id", spec.corner("tt"), tag=tag, seed=seed,
                  lib_suffix=spec.monte_carlo["lib_suffix"], cells=[])
    return r.results["id_n"], r.results["id_p"]


def test_same_seed_same_figures_other_seed_differs():
    seed = specmod.load().monte_carlo["seed"]
    a = _mc(seed, "mc_a")
    b = _mc(seed, "mc_b")
    c = _mc(seed + 1, "mc_c")
    # every current measured: a failed run reads NaN, which differs from anything
    assert all(math.isfinite(x) and x > 0 for x in a + b + c), (a, b, c)
    assert a == b
    assert a != c

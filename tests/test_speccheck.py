"""The spec check reads its limits from the spec file and fails on any miss."""
import math

from welkin import spec as specmod
from welkin import speccheck


def _nominal(spec):
    """A value inside every limit, computed from the spec itself (no retyped numbers)."""
    out = {}
    for name, lim in spec.limits.items():
        lo = lim.minimum if lim.minimum is not None else (lim.maximum - 1.0)
        hi = lim.maximum if lim.maximum is not None else (lim.minimum + 1.0)
        out[name] = lim.typical if lim.typical is not None else 0.5 * (lo + hi)
    return out


def test_all_inside_passes():
    spec = specmod.load()
    rows = speccheck.summarise(spec, {"tt": _nominal(spec), "ss_hot_low": _nominal(spec)},
                               [_nominal(spec)] * 3)
    assert speccheck.failed(rows) == []
    assert "| f0 |" in speccheck.table(rows)


def test_each_limit_catches_a_planted_miss():
    spec = specmod.load()
    for name, lim in spec.limits.items():
        bad = _nominal(spec)
        bad[name] = (lim.maximum + 1e-3 * abs(lim.maximum) + 1e-6) if lim.maximum is not None \
            else (lim.minimum - 1e-3 * abs(lim.minimum) - 1e-6)
        rows = speccheck.summarise(spec, {"tt": _nominal(spec), "ss_hot_low": bad})
        assert speccheck.failed(rows) == [name], name


def test_nan_and_mc_miss_fail():
    spec = specmod.load()
    bad = _nominal(spec)
    bad["q"] = math.nan
    assert "q" in speccheck.failed(speccheck.summarise(spec, {"tt": bad}))
    mc_bad = _nominal(spec)
    mc_bad["f0"] = spec["f0"].maximum * 1.01
    rows = speccheck.summarise(spec, {"tt": _nominal(spec)}, [_nominal(spec), mc_bad])
    assert speccheck.failed(rows) == ["f0"]

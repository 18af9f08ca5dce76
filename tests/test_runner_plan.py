"""The characterisation plan follows the spec file's conditions (no retyped corner lists)."""
from collections import Counter

from welkin import runner
from welkin import spec as specmod


def test_full_plan_covers_every_condition_and_mc():
    s = specmod.load()
    cond = s.raw["conditions"]
    conds = runner.conditions(s, short=False)
    n = len({c["lib"] for c in s.corners}) * len(cond["temperatures"]) * len(cond["supplies"])
    assert len(conds) == n
    assert {c["name"] for c in s.corners} <= {c["name"] for c in conds}
    plan = runner.plan(s, short=False)
    count = Counter(j[0] for j in plan)
    assert count["biquad"] == n + s.monte_carlo["samples_full"]
    assert count["pex_biquad"] == len(s.corners) + s.monte_carlo["samples_full_extracted"]
    for m in ("biquad", "pex_biquad"):
        seeds = sorted(j[3] for j in plan if j[3] is not None and j[0] == m)
        assert seeds == sorted(set(seeds)) and seeds[0] == s.monte_carlo["seed"]


def test_short_plan():
    s = specmod.load()
    plan = runner.plan(s, short=True)
    tags = {j[5] for j in plan if j[0] == "biquad"}
    assert {c["name"] for c in s.short_corners} <= tags
    assert sum(t.startswith("mc") for t in tags) == s.monte_carlo["samples_short"]
    pex = {j[5] for j in plan if j[0] == "pex_biquad"}
    assert sum(t.startswith("mc") for t in pex) == s.monte_carlo["samples_short_extracted"]
    assert all(j[4] == s.monte_carlo["lib_suffix"] for j in plan if j[3] is not None)

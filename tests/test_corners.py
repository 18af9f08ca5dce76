"""The spec's corner labels agree with what the kit's model sections measurably do."""
import pytest

from welkin import corners
from welkin import spec as specmod

# Expected device behaviour per spec corner name (n first, then p): this is what the label claims.
CLAIMS = {"tt": "tt", "ss_hot_low": "ss", "ff_cold_high": "ff", "snfp": "sf", "fnsp": "fs"}


def test_classify_catches_a_reversed_label():
    tt = {"id_n": 1.0, "id_p": 1.0}
    assert corners.classify(tt, {"id_n": 0.8, "id_p": 1.2}) == "sf"
    assert corners.classify(tt, {"id_n": 1.2, "id_p": 0.8}) != "sf"


def test_spec_corner_labels_match_models():
    spec = specmod.load()
    tt = corners.device_currents("tt")
    assert set(CLAIMS) == {c["name"] for c in spec.corners}
    for c in spec.corners:
        got = corners.classify(tt, corners.device_currents(c["lib"]))
        assert got == CLAIMS[c["name"]], f"{c['name']} (section {c['lib']}): measured {got}"

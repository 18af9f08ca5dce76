"""The spec loader refuses malformed files with a message naming the row and field.

Each case is the real spec with one mutation, so the cases follow the file as it changes.
"""
import re

import pytest

from welkin import spec as wspec

TEXT = wspec.SPEC_FILE.read_text()


def mutate(old: str, new: str, count: int = 1) -> str:
    assert old in TEXT, f"mutation anchor not found: {old!r}"
    return TEXT.replace(old, new, count)


def param_block(name: str) -> str:
    """The text of one parameters row (from '  name:' to the next row)."""
    m = re.search(rf"^  {name}:\n(?:    .*\n|\n)*", TEXT, re.M)
    assert m, name
    return m.group(0)


def test_real_spec_loads_with_every_brief_row():
    s = wspec.load()
    for row in ("f0", "f0_error", "q", "gain_center", "ota_gbw", "supply_current", "noise_out", "thd",
                "area", "f0_tuning_min", "f0_tuning_max"):
        lim = s[row]
        assert lim.brief and (lim.minimum is not None or lim.maximum is not None), row
        assert lim.revision is None or lim.revision["milestone"] == "hand-analysis"


def _fails(text, *words):
    with pytest.raises(wspec.SpecError) as e:
        wspec.parse(text)
    for w in words:
        assert w in str(e.value), f"{w!r} not in message: {e.value}"
    return str(e.value)


def test_missing_field():
    blk = param_block("f0")
    _fails(TEXT.replace(blk, blk.replace("    unit: kHz\n", "")), "'f0'", "'unit'", "missing")


def test_missing_limit_value():
    blk = param_block("q")
    _fails(TEXT.replace(blk, blk.replace("minimum: {value: 7.2, fail: true}", "minimum: {fail: true}")),
           "'q'", "spec.minimum.value")


def test_non_numeric_limit():
    blk = param_block("q")
    _fails(TEXT.replace(blk, blk.replace("{value: 7.2,", "{value: seven,")),
           "'q'", "spec.minimum.value", "not a number")


def test_numeric_string_limit_is_refused():
    # "8.8" quoted is a string: refused rather than silently converted
    blk = param_block("q")
    _fails(TEXT.replace(blk, blk.replace("{value: 8.8,", "{value: '8.8',")), "'q'", "spec.maximum.value")


def test_duplicate_row():
    thd = param_block("thd")
    msg = _fails(TEXT.replace(thd, thd + thd), "duplicate", "'thd'")
    assert "line" in msg


def test_duplicate_field_names_row():
    blk = param_block("area")
    _fails(TEXT.replace(blk, blk.replace("    unit: mm2\n", "    unit: mm2\n    unit: um2\n")),
           "'area'", "'unit'")


def test_duplicate_field_is_refused():
    blk = param_block("area")
    _fails(TEXT.replace(blk, blk.replace("    unit: mm2\n", "    unit: mm2\n    unit: um2\n")),
           "duplicate", "'unit'")


def test_unknown_unit():
    blk = param_block("f0")
    _fails(TEXT.replace(blk, blk.replace("unit: kHz", "unit: kHZ")), "'f0'", "'unit'", "kHZ")


REV = ('{milestone: hand-analysis, brief_limit: "<= 1 %", reason: "test"}')


def test_one_revision_is_accepted():
    blk = param_block("f0_error")
    s = wspec.parse(TEXT.replace(blk, blk.replace("revisions: []", f"revisions: [{REV}]")))
    assert s["f0_error"].revision["reason"] == "test"


def test_second_revision():
    blk = param_block("f0_error")
    _fails(TEXT.replace(blk, blk.replace("revisions: []", f"revisions: [{REV}, {REV}]")),
           "'f0_error'", "'revisions'", "only once")


def test_revision_outside_hand_analysis():
    blk = param_block("f0_error")
    rev = REV.replace("hand-analysis", "layout")
    _fails(TEXT.replace(blk, blk.replace("revisions: []", f"revisions: [{rev}]")),
           "'f0_error'", "revisions[0].milestone")


def test_minimum_above_maximum():
    blk = param_block("gain_center")
    _fails(TEXT.replace(blk, blk.replace("{value: -0.5,", "{value: 0.6,")), "'gain_center'", "'spec'")


def test_missing_brief():
    blk = param_block("thd")
    _fails(TEXT.replace(blk, re.sub(r"    brief: .*\n", "", blk)), "'thd'", "'brief'")


def test_limit_check_and_margin():
    q = wspec.load()["q"]
    assert q.check(q.typical) and not q.check(q.maximum * 1.01) and not q.check(float("nan"))
    assert q.margin(q.typical) > 0 > q.margin(q.minimum - 0.1)


def test_missing_or_bad_resolution():
    blk = param_block("thd")
    _fails(TEXT.replace(blk, re.sub(r"    resolution: .*\n", "", blk)), "'thd'", "'resolution'", "missing")
    _fails(TEXT.replace(blk, re.sub(r"    resolution: .*\n", "    resolution: 0\n", blk)), "'thd'", "positive")


def test_runs_name_known_kinds():
    blk = param_block("thd")
    _fails(TEXT.replace(blk, re.sub(r"    runs: .*\n", "", blk)), "'thd'", "'runs'", "missing")
    _fails(TEXT.replace(blk, re.sub(r"    runs: .*\n", "    runs: [corner, nokind]\n", blk)), "'thd'", "'runs'")
    _fails(TEXT.replace(blk, re.sub(r"    runs: .*\n", "    runs: []\n", blk)), "'thd'", "'runs'")
    _fails(TEXT.replace(blk, re.sub(r"    runs: .*\n", "    runs: [corner, corner]\n", blk)), "'thd'", "'runs'")


def test_within_needs_a_typical_alone_and_a_percent_row():
    blk = param_block("f0_tuning_min")
    _fails(TEXT.replace(blk, blk.replace("      typical: {value: 25.0}\n",
                                         "      typical: {value: 25.0}\n      maximum: {value: 25.0}\n")),
           "'f0_tuning_min'", "'within'")
    _fails(TEXT.replace(blk, blk.replace("within: f0_error", "within: q")), "'f0_tuning_min'", "'within'")


def test_extraction_settings_required():
    _fails(TEXT.replace("    extresist_tolerance: 10\n", ""), "extraction.rcx", "'extresist_tolerance'")
    _fails(TEXT.replace("      r_short_ohm: 10.0\n", ""), "extraction.rcx.reduce", "'r_short_ohm'")


def test_empty_short_corners_refused():
    _fails(mutate("short_corners: [tt, ss_hot_low, ff_cold_high]", "short_corners: []"), "short_corners", "empty")

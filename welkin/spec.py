"""Load and validate the specification file (CACE 5.x datasheet shape).

The spec file is the only place limits are written. This loader refuses a malformed file with a
message naming the row and field, so a typo cannot silently loosen a limit.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from welkin.paths import ROOT
SPEC_FILE = ROOT / "spec" / "welkin_biquad.yaml"

# Units a limit may carry; anything else is a typo until someone adds it here on purpose.
KNOWN_UNITS = {"", "%", "Hz", "kHz", "MHz", "dB", "deg", "V", "mV", "uV", "uVrms", "mVrms",
               "A", "uA", "nA", "mm2", "um2", "ns", "us", "s", "F", "pF", "fF", "degC"}
LIMIT_KEYS = ("minimum", "typical", "maximum")
# The kinds of run a row can be held in (welkin.speccheck.VIEWS places each): the spec's named
# corners, the full condition grid, schematic Monte Carlo, the extracted C-only view at named
# corners and over Monte Carlo, the R+C view, the tuning ends (f_CLK at each end of the range).
KINDS = ("corner", "grid", "mc", "cx", "cx_mc", "rcx", "tuning")
REQUIRED_TOP = ("name", "PDK", "cace_format", "pins", "default_conditions", "conditions", "parameters")
REQUIRED_PARAM = ("description", "unit", "spec", "brief", "revisions", "resolution", "runs")
EXTRACTION_VIEWS = {"cx": ("cthresh_ff", "rthresh_ohm", "coupling"),
                    "rcx": ("cthresh_ff", "rthresh_ohm", "coupling", "extresist_tolerance", "reduce")}
REDUCE_KEYS = ("r_short_ohm", "short_nets", "series", "c_lump_ff")


class SpecError(ValueError):
    """A malformed specification; the message names the row and field."""


def _check_duplicates(node, path=()):
    """Walk the composed YAML tree; PyYAML keeps the last of duplicate keys silently."""
    if isinstance(node, yaml.MappingNode):
        seen = set()
        for k, v in node.value:
            key = k.value
            if key in seen:
                where = f"row '{path[1]}', " if len(path) >= 2 and path[0] == "parameters" else ""
                what = "row" if path == ("parameters",) else "field"
                raise SpecError(f"{where}duplicate {what} '{key}' (line {k.start_mark.line + 1})")
            seen.add(key)
            _check_duplicates(v, path + (key,))
    elif isinstance(node, yaml.SequenceNode):
        for v in node.value:
            _check_duplicates(v, path)


@dataclass(frozen=True)
class Limit:
    name: str
    unit: str
    minimum: float | None
    typical: float | None
    maximum: float | None
    brief: str
    revision: dict | None
    description: str = ""
    resolution: float = math.nan    # one step of the gate table's cases, in the row's unit
    runs: tuple[str, ...] = ()      # the kinds of run (KINDS) the row is held in
    within: str | None = None       # limits derived as typical -/+ that row's maximum (%)

    def check(self, value: float) -> bool:
        """True when value lies within the limit in force."""
        if value is None or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def margin(self, value: float) -> float:
        """Distance to the nearest limit in force, positive when passing."""
        m = math.inf
        if self.minimum is not None:
            m = min(m, value - self.minimum)
        if self.maximum is not None:
            m = min(m, self.maximum - value)
        return m


@dataclass
class Spec:
    raw: dict
    limits: dict[str, Limit] = field(default_factory=dict)

    def __getitem__(self, name: str) -> Limit:
        return self.limits[name]

    @property
    def corners(self) -> list[dict]:
        return self.raw["conditions"]["corners"]

    def corner(self, name: str) -> dict:
        for c in self.corners:
            if c["name"] == name:
                return c
        raise SpecError(f"conditions.corners: no corner named '{name}'")

    @property
    def short_corners(self) -> list[dict]:
        return [self.corner(n) for n in self.raw["conditions"]["short_corners"]]

    @property
    def monte_carlo(self) -> dict:
        return self.raw["conditions"]["monte_carlo"]

    def extraction(self, view: str) -> dict:
        """The settings of one extracted view ('cx', 'rcx')."""
        return self.raw["extraction"][view]

    def default(self, name: str):
        return self.raw["default_conditions"][name]["typical"]


def _number(row: str, fld: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(float(v)):
        raise SpecError(f"parameter '{row}', field '{fld}': limit '{v}' is not a number")
    return float(v)


def _parse_param(name: str, p) -> Limit:
    if not isinstance(p, dict):
        raise SpecError(f"parameter '{name}': not a mapping")
    for k in REQUIRED_PARAM:
        if k not in p:
            raise SpecError(f"parameter '{name}', field '{k}': missing")
    unit = p["unit"]
    if unit not in KNOWN_UNITS:
        raise SpecError(f"parameter '{name}', field 'unit': unknown unit '{unit}'")
    spec = p["spec"]
    if not isinstance(spec, dict) or not any(k in spec for k in LIMIT_KEYS):
        raise SpecError(f"parameter '{name}', field 'spec': needs minimum, typical or maximum")
    vals = {}
    for k in LIMIT_KEYS:
        if k in spec:
            entry = spec[k]
            if not isinstance(entry, dict) or "value" not in entry:
                raise SpecError(f"parameter '{name}', field 'spec.{k}.value': missing")
            vals[k] = _number(name, f"spec.{k}.value", entry["value"])
    unknown = set(spec) - set(LIMIT_KEYS)
    if unknown:
        raise SpecError(f"parameter '{name}', field 'spec': unknown key(s) {sorted(unknown)}")
    within = p.get("within")
    if within is not None and ("typical" not in vals or "minimum" in vals or "maximum" in vals):
        raise SpecError(f"parameter '{name}', field 'within': needs a typical and no minimum or maximum")
    if "minimum" in vals and "maximum" in vals and vals["minimum"] > vals["maximum"]:
        raise SpecError(f"parameter '{name}', field 'spec': minimum above maximum")
    if not isinstance(p["brief"], str) or not p["brief"].strip():
        raise SpecError(f"parameter '{name}', field 'brief': the brief's figure must be given")
    revs = p["revisions"] or []
    if not isinstance(revs, list):
        raise SpecError(f"parameter '{name}', field 'revisions': must be a list")
    if len(revs) > 1:
        raise SpecError(f"parameter '{name}', field 'revisions': revised {len(revs)} times; "
                        "a limit may be revised only once")
    rev = None
    if revs:
        rev = revs[0]
        for k in ("milestone", "reason", "brief_limit"):
            if not isinstance(rev, dict) or not rev.get(k):
                raise SpecError(f"parameter '{name}', field 'revisions[0].{k}': missing")
        if rev["milestone"] != "hand-analysis":
            raise SpecError(f"parameter '{name}', field 'revisions[0].milestone': limits are revised "
                            "only at the hand-analysis milestone")
    res = _number(name, "resolution", p["resolution"])
    if res <= 0:
        raise SpecError(f"parameter '{name}', field 'resolution': must be positive")
    runs = p["runs"]
    if not isinstance(runs, list) or not runs or any(k not in KINDS for k in runs) or \
            len(set(runs)) != len(runs):
        raise SpecError(f"parameter '{name}', field 'runs': a list of distinct kinds from {list(KINDS)}")
    return Limit(name, unit, vals.get("minimum"), vals.get("typical"), vals.get("maximum"),
                 p["brief"], rev, p["description"], res, tuple(runs), within)


def _derive_within(limits: dict[str, "Limit"]) -> None:
    """Rows given as typical within another row's relative maximum (%): their limits in force."""
    import dataclasses
    for name, lim in list(limits.items()):
        if lim.within is None:
            continue
        ref = limits.get(lim.within)
        if ref is None or ref.maximum is None or ref.unit != "%":
            raise SpecError(f"parameter '{name}', field 'within': '{lim.within}' is no row with a "
                            "maximum in %")
        tol = ref.maximum / 100
        limits[name] = dataclasses.replace(lim, minimum=lim.typical * (1 - tol),
                                           maximum=lim.typical * (1 + tol))


def _check_extraction(ext) -> None:
    if not isinstance(ext, dict):
        raise SpecError("spec: top-level field 'extraction' missing or not a mapping")
    for view, keys in EXTRACTION_VIEWS.items():
        v = ext.get(view)
        if not isinstance(v, dict):
            raise SpecError(f"extraction: view '{view}' missing")
        for k in keys:
            if k not in v:
                raise SpecError(f"extraction.{view}, field '{k}': missing")
    red = ext["rcx"]["reduce"]
    for k in REDUCE_KEYS:
        if not isinstance(red, dict) or k not in red:
            raise SpecError(f"extraction.rcx.reduce, field '{k}': missing")


def parse(text: str) -> Spec:
    try:
        _check_duplicates(yaml.compose(text, Loader=yaml.SafeLoader))
        raw = yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise SpecError(f"spec is not valid YAML: {e}") from None
    if not isinstance(raw, dict):
        raise SpecError("spec: top level must be a mapping")
    for k in REQUIRED_TOP:
        if k not in raw:
            raise SpecError(f"spec: top-level field '{k}' missing")
    params = raw["parameters"]
    if not isinstance(params, dict) or not params:
        raise SpecError("spec: 'parameters' must be a non-empty mapping")
    spec = Spec(raw)
    for name, p in params.items():
        spec.limits[name] = _parse_param(name, p)
    _derive_within(spec.limits)
    _check_extraction(raw.get("extraction"))
    cond = raw["conditions"]
    for k in ("corners", "short_corners", "monte_carlo"):
        if k not in cond:
            raise SpecError(f"conditions: field '{k}' missing")
    for c in cond["corners"]:
        for k in ("name", "lib", "vdd", "temperature"):
            if k not in c:
                raise SpecError(f"conditions.corners '{c.get('name', '?')}', field '{k}': missing")
    if not cond["short_corners"]:
        raise SpecError("conditions.short_corners: empty (the CI plan would run no corner)")
    for n in cond["short_corners"]:
        spec.corner(n)
    for k in ("seed", "samples_full", "samples_short", "samples_full_extracted", "samples_short_extracted"):
        if not isinstance(cond["monte_carlo"].get(k), int):
            raise SpecError(f"conditions.monte_carlo, field '{k}': must be an integer")
    return spec


def load(path: Path | str = SPEC_FILE) -> Spec:
    path = Path(path)
    if not path.exists():
        raise SpecError(f"spec file not found: {path}")
    return parse(path.read_text())

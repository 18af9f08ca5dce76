"""Where the kit and the tools are. A missing PDK_ROOT, tool or kit file is one clear line."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path


class SetupError(RuntimeError):
    """Something the flow needs is missing; the message names it."""


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set (export PDK_ROOT=/path/to/pdks, holding sky130A)")
    pdk = os.environ.get("PDK", "sky130A")
    d = Path(root) / pdk
    if not d.is_dir():
        raise SetupError(f"kit not found: {d} (check PDK_ROOT and PDK)")
    return d


def kit_file(rel: str) -> Path:
    """A file of the kit by its path under $PDK_ROOT/$PDK; never copied into the repo."""
    p = pdk_dir() / rel
    if not p.exists():
        raise SetupError(f"kit file not found: {p}")
    return p


def model_lib() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise SetupError(f"tool not found on PATH: {name}")
    return p


def main_guard(fn):
    """Run fn(); turn a SetupError into one line on stderr and exit code 2."""
    def wrapper(*a, **k):
        try:
            return fn(*a, **k)
        except SetupError as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(2)
    return wrapper

"""Counter spec: load a YAML file, validate every field, return a frozen CounterSpec.

tuned-tally specification, section 4.2: bits 4..16, kind ripple or sync,
mode count_shift, drive, bias source (replica in the column or pins), the
bound on the spread of per-bit delays.  Every error is one line naming the
file and the field (TallyError), raised before anything is written.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import TallyError
from .cell_spec import read_yaml

# the repository root: bit cell specs live in ROOT/cells
ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
BITS = (4, 16)                          # tuned-tally specification, section 4.2
KINDS = ("ripple", "sync")
MODES = ("count_shift",)
DRIVES = {"x1": 1, "x2": 2, "x4": 4}    # tuned-tally specification, section 3.4
BIASES = ("pins", "replica")
SPREAD_CORNERS = ("tt", "ss")
SPREAD_PS = (1.0, 1000.0)
_FIELDS = ("name", "bits", "kind", "mode", "drive", "bias", "delay_spread_bound_ps")


@dataclass(frozen=True)
class CounterSpec:
    name: str
    bits: int                 # 4..16
    kind: str                 # "ripple" ("sync" needs the carry/enable bit)
    mode: str                 # "count_shift"
    drive: int                # 1, 2 or 4 (x1 / x2 / x4)
    bias: str                 # "pins" (RFN/RFP column pins) or "replica"
    spread_bound: tuple       # (("tt", s), ("ss", s)): max - min of the per-bit CK->Q
    source: str = ""

    @property
    def bit_cell(self) -> str:
        """The library cell each bit (and the dummy load) is made of."""
        return f"mcml_cbit_x{self.drive}"

    def spread_bound_s(self, corner: str) -> float | None:
        return dict(self.spread_bound).get(corner)


def _choice(data: dict, key: str, src: str, allowed) -> str:
    v = data[key]
    if not isinstance(v, str) or v not in allowed:
        raise TallyError(src, key, f"expected one of {', '.join(allowed)}, got {v!r}")
    return v


def _bits(data: dict, src: str) -> int:
    v = data["bits"]
    if isinstance(v, bool) or not isinstance(v, int):
        raise TallyError(src, "bits", f"expected a whole number {BITS[0]}..{BITS[1]}, got {v!r}")
    if not BITS[0] <= v <= BITS[1]:
        raise TallyError(src, "bits", f"{v} bits is outside {BITS[0]}..{BITS[1]}")
    return v


def _spread(data: dict, src: str) -> tuple:
    key = "delay_spread_bound_ps"
    d = data[key]
    if not isinstance(d, dict) or set(d) != set(SPREAD_CORNERS):
        raise TallyError(src, key,
                         f"expected a mapping with exactly {', '.join(SPREAD_CORNERS)} (ps)")
    out = []
    lo, hi = SPREAD_PS
    for c in SPREAD_CORNERS:
        v = d[c]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TallyError(src, f"{key}.{c}", f"expected a number of ps, got {v!r}")
        if not lo <= v <= hi:
            raise TallyError(src, f"{key}.{c}", f"{v} ps is outside {lo:g}..{hi:g} ps")
        out.append((c, float(v) * 1e-12))
    return tuple(out)


def parse_counter_spec(data, src: str) -> CounterSpec:
    """Validate the mapping `data` read from `src` (the file's path: the
    name must equal its stem)."""
    if not isinstance(data, dict):
        raise TallyError(src, "(top)", "expected a YAML mapping")
    unknown = sorted(str(k) for k in data if k not in _FIELDS)
    if unknown:
        raise TallyError(src, unknown[0], f"unknown field (known: {', '.join(_FIELDS)})")
    for key in _FIELDS:
        if key not in data:
            raise TallyError(src, key, "missing")
    name = data["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise TallyError(src, "name", f"expected an identifier, got {name!r}")
    stem = Path(src).stem
    if name != stem:
        raise TallyError(src, "name", f"{name!r} differs from the file's name {stem!r}")
    bits = _bits(data, src)
    kind = _choice(data, "kind", src, KINDS)
    if kind == "sync":
        raise TallyError(src, "kind", "sync: the synchronous column needs the carry/enable "
                         "bit mcml_cebit, which is not in the library yet")
    mode = _choice(data, "mode", src, MODES)
    drive = DRIVES[_choice(data, "drive", src, tuple(DRIVES))]
    cell = f"mcml_cbit_x{drive}"
    if not (CELLS / f"{cell}.yaml").is_file():
        raise TallyError(src, "drive", f"{data['drive']}: the bit cell {cell} is not in the "
                         f"library (no cells/{cell}.yaml)")
    bias = _choice(data, "bias", src, BIASES)
    if bias == "replica":
        raise TallyError(src, "bias", "replica: the replica bias in the column is not built "
                         "yet, use bias: pins")
    return CounterSpec(name=name, bits=bits, kind=kind, mode=mode, drive=drive, bias=bias,
                       spread_bound=_spread(data, src), source=src)


def load_counter_spec(path) -> CounterSpec:
    return parse_counter_spec(*read_yaml(path))

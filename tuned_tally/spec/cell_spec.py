"""Cell spec: load a YAML file, validate every field, return a frozen CellSpec.

Every error is one line naming the file and the field (TallyError).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..errors import TallyError

# Kit limits for sg13_lv devices (SG13G2 design rules Gat.a / Act.b and the
# model card's validity range). They are process facts, not tuning knobs.
KIT_MIN_L = 0.13      # um, sg13_lv_nmos / sg13_lv_pmos minimum gate length
KIT_MIN_W = 0.15      # um, minimum channel width
VDD_NOMINAL = 1.2     # V
VDD_SLOW = 1.08       # V, the kit's slow corner supply (ss, 125 C)
# An MCML output swing must exceed the input needed to steer the pair fully
# (about sqrt(2)*Vov of the pair: ~0.1 V here) and must leave headroom for the
# pair's Vds and the tail's Vdsat at the slow corner (each >= ~0.15 V measured,
# KIT-NOTES) below VDD_SLOW.
MIN_SWING = 0.10
MAX_SWING = VDD_SLOW - 0.15 - 0.15 - 0.25  # 0.53 V: leaves Vgs of the pair too

# Functions this release builds, with their number of differential inputs and
# stacked switching levels above the tail.
def _functions() -> dict:
    from ..netlist.logic import functions
    return {k: {"inputs": len(f.inputs), "levels": f.levels} for k, f in functions().items()}


# Support cells: no steering tree; levels 0 for cells without a
# switching pair.  Each is built by its own module (netlist, layout and
# characterize SUPPORT_MODULES[function]).
SUPPORT_FUNCTIONS = {
    "tap": {"inputs": 0, "levels": 0},
    "fill": {"inputs": 0, "levels": 0},
    "tie": {"inputs": 0, "levels": 1},
    "c2m": {"inputs": 1, "levels": 1},
    "m2c": {"inputs": 1, "levels": 1},
    "replica": {"inputs": 0, "levels": 1},
}
SUPPORT_MODULES = {"tap": "support", "fill": "support", "tie": "support",
                   "c2m": "convert", "m2c": "convert", "replica": "bias"}
FUNCTIONS = {**_functions(), **SUPPORT_FUNCTIONS}
# Tap and fill cells (no MCML gate): sized by `sites` alone; swing, current and
# device fields may be left out (they have nothing to size).
PHYSICAL_FUNCTIONS = ("tap", "fill")
DRIVES = (1, 2, 4)


@dataclass(frozen=True)
class Device:
    w: float  # um, per finger at drive x1
    l: float  # um


@dataclass(frozen=True)
class CellSpec:
    name: str
    function: str
    tail_multiple: int
    target_swing: float      # V, differential half-swing: VDD - V(low)
    tail_current: float      # A, at drive x1
    load: Device
    pair: Device
    tail: Device
    stack_depth: int
    source: str = ""
    sites: int = 0             # width in sites, for cells sized by width (fill)
    # design bound on max - min delay over every input transition, per corner (s)
    spread_bound: tuple = ()   # (("tt", s), ("ss", s))
    # logic cells: the pairs above the bottom level (None: as `pair`)
    upper_pair: Device | None = None
    # logic cells: MOS capacitor from the complement of the bottom-level input
    # onto each node between the levels (None: none), on the stages listed
    # (1-based, signal-flow order; () = every stage)
    node_cap: Device | None = None
    node_cap_stages: tuple = ()
    # logic cells: an NMOS on RFN from each such node to VSS (a bleed of a
    # few uA), on the stages that carry node capacitors
    node_bleed: Device | None = None

    @property
    def top_pair(self) -> Device:
        """The devices of the upper switching level."""
        return self.upper_pair or self.pair

    def node_cap_on(self, stage: int) -> bool:
        """Does stage `stage` (0-based) carry node capacitors?"""
        return self.node_cap is not None and (not self.node_cap_stages
                                              or stage + 1 in self.node_cap_stages)

    @property
    def n_inputs(self) -> int:
        return FUNCTIONS[self.function]["inputs"]

    @property
    def total_tail_current(self) -> float:
        return self.tail_current * self.tail_multiple

    def key(self) -> str:
        """A stable text of every field that shapes the views (cache key)."""
        return repr((self.name, self.function, self.tail_multiple, self.target_swing,
                     self.tail_current, self.load, self.pair, self.tail,
                     self.stack_depth, self.spread_bound, self.sites, self.upper_pair,
                     self.node_cap, self.node_cap_stages, self.node_bleed))

    def spread_bound_s(self, corner: str) -> float | None:
        return dict(self.spread_bound).get(corner)


def _num(data: dict, key: str, src: str, lo: float | None = None,
         hi: float | None = None, what: str = "") -> float:
    if key not in data:
        raise TallyError(src, key, "missing")
    v = data[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise TallyError(src, key, f"expected a number, got {v!r}")
    if lo is not None and v < lo:
        raise TallyError(src, key, f"{v} is below {what or lo}")
    if hi is not None and v > hi:
        raise TallyError(src, key, f"{v} is above {what or hi}")
    return float(v)


def _device(data: dict, key: str, src: str, extra: tuple = ()) -> Device:
    d = data.get(key)
    if not isinstance(d, dict):
        raise TallyError(src, key, "expected a mapping with w and l (um)")
    unknown = set(d) - {"w", "l", *extra}
    if unknown:
        raise TallyError(src, f"{key}.{sorted(unknown)[0]}", "unknown field")
    w = _num(d, "w", src + f" [{key}]", lo=KIT_MIN_W, what=f"the kit minimum W {KIT_MIN_W} um")
    l = _num(d, "l", src + f" [{key}]", lo=KIT_MIN_L, what=f"the kit minimum L {KIT_MIN_L} um")
    return Device(w=round(w, 3), l=round(l, 3))


_FIELDS = {"name", "function", "tail_multiple", "target_swing", "tail_current",
           "load", "pair", "tail", "stack_depth",
           "delay_spread_bound_ps", "sites", "upper_pair", "node_cap", "node_bleed"}
SPREAD_CORNERS = ("tt", "ss")


def _spread(data: dict, src: str, function: str) -> tuple:
    key = "delay_spread_bound_ps"
    d = data.get(key)
    if d is None:
        if function in _functions() and function != "buf":
            raise TallyError(src, key, "missing: a logic cell states its delay-spread bound "
                             "per corner (tt, ss) in ps")
        return ()
    if not isinstance(d, dict) or set(d) != set(SPREAD_CORNERS):
        raise TallyError(src, key, f"expected a mapping with exactly {', '.join(SPREAD_CORNERS)}")
    return tuple((c, _num(d, c, src + f" [{key}]", lo=1.0, hi=1000.0, what="1..1000 ps") * 1e-12)
                 for c in SPREAD_CORNERS)


def parse_cell_spec(data, src: str) -> CellSpec:
    if not isinstance(data, dict):
        raise TallyError(src, "(top)", "expected a YAML mapping")
    unknown = set(data) - _FIELDS
    if unknown:
        raise TallyError(src, sorted(unknown)[0], "unknown field")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise TallyError(src, "name", f"expected an identifier, got {name!r}")
    function = data.get("function")
    if function not in FUNCTIONS:
        raise TallyError(src, "function",
                         f"unknown function {function!r} (known: {', '.join(FUNCTIONS)})")
    physical = function in PHYSICAL_FUNCTIONS
    if physical:
        data = {"tail_multiple": 1, "stack_depth": 0, **data}
    mult = data.get("tail_multiple")
    if mult not in DRIVES or isinstance(mult, bool):
        raise TallyError(src, "tail_multiple", f"expected one of {DRIVES}, got {mult!r}")
    depth = data.get("stack_depth")
    if not isinstance(depth, int) or isinstance(depth, bool) or depth < 0:
        raise TallyError(src, "stack_depth", f"expected a non-negative integer, got {depth!r}")
    if depth > 2:
        raise TallyError(src, "stack_depth",
                         f"{depth} switching levels above the tail; at most 2 fit in 1.2 V")
    if depth != FUNCTIONS[function]["levels"]:
        raise TallyError(src, "stack_depth",
                         f"function {function} needs {FUNCTIONS[function]['levels']}, got {depth}")
    if physical:
        return _physical_spec(data, src, name, function)
    swing = _num(data, "target_swing", src)
    if swing < MIN_SWING or swing > MAX_SWING:
        raise TallyError(src, "target_swing",
                         f"{swing} V not achievable at 1.2 V: allowed {MIN_SWING}..{MAX_SWING:.2f} V")
    itail = _num(data, "tail_current", src, lo=1e-6, hi=500e-6, what="1 uA..500 uA")
    sites = data.get("sites", 0)
    if not isinstance(sites, int) or isinstance(sites, bool) or not 0 <= sites <= 64:
        raise TallyError(src, "sites", f"expected a whole number of sites 0..64, got {sites!r}")
    upper, cap, cap_stages, bleed = _levels(data, src, function, depth)
    spec = CellSpec(
        name=name, function=function, tail_multiple=mult, target_swing=swing,
        tail_current=itail, load=_device(data, "load", src),
        pair=_device(data, "pair", src), tail=_device(data, "tail", src),
        stack_depth=depth, source=src, spread_bound=_spread(data, src, function), sites=sites,
        upper_pair=upper, node_cap=cap, node_cap_stages=cap_stages, node_bleed=bleed,
    )
    return spec


def _levels(data: dict, src: str, function: str, depth: int) -> tuple:
    """(upper_pair, node_cap, node_cap stages, node_bleed) of a two-level logic cell."""
    two_level = function in _functions() and depth == 2
    for key in ("upper_pair", "node_cap", "node_bleed"):
        if key in data and not two_level:
            raise TallyError(src, key, "only a cell with two switching levels has one")
    if "node_bleed" in data and "node_cap" not in data:
        raise TallyError(src, "node_bleed", "sits on the stages node_cap names: state node_cap")
    upper = _device(data, "upper_pair", src) if "upper_pair" in data else None
    if "node_cap" not in data:
        return upper, None, (), None
    bleed = _device(data, "node_bleed", src) if "node_bleed" in data else None
    cap = _device(data, "node_cap", src, extra=("stages",))
    stages = data["node_cap"].get("stages", [])
    n_stages = len(_logic_stages(function))
    if (not isinstance(stages, list)
            or any(not isinstance(k, int) or isinstance(k, bool) or not 1 <= k <= n_stages
                   for k in stages) or len(set(stages)) != len(stages)):
        raise TallyError(src, "node_cap.stages",
                         f"expected distinct stage numbers 1..{n_stages}, got {stages!r}")
    return upper, cap, tuple(sorted(stages)), bleed


def _logic_stages(function: str) -> tuple:
    from ..netlist.logic import functions
    return functions()[function].stages


def _physical_spec(data: dict, src: str, name: str, function: str) -> CellSpec:
    """A tap or fill cell: only its width in sites counts (1..64)."""
    sites = data.get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or not 1 <= sites <= 64:
        raise TallyError(src, "sites", f"expected a whole number of sites 1..64, got {sites!r}")
    dev = lambda k: _device(data, k, src) if k in data else None  # noqa: E731
    swing = _num(data, "target_swing", src) if "target_swing" in data else 0.0
    itail = _num(data, "tail_current", src) if "tail_current" in data else 0.0
    return CellSpec(name=name, function=function, tail_multiple=data["tail_multiple"],
                    target_swing=swing, tail_current=itail, load=dev("load"),
                    pair=dev("pair"), tail=dev("tail"), stack_depth=data["stack_depth"],
                    source=src, sites=sites)


def read_yaml(path) -> tuple:
    """(data, source name) of a spec file; an unreadable file or bad YAML is
    one TallyError naming the file and "(file)" or "(yaml)"."""
    path = Path(path)
    src = str(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        why = e.strerror if isinstance(e, OSError) and e.strerror else "not UTF-8 text"
        raise TallyError(src, "(file)", f"cannot read: {why}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        first = str(e).splitlines()[0] if str(e) else "parse error"
        raise TallyError(src, "(yaml)", first) from None
    return data, src


def load_cell_spec(path) -> CellSpec:
    return parse_cell_spec(*read_yaml(path))

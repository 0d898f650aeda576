"""The one list of unmet figures: the measured shortfalls (`unmet.yaml` at the
repository root) and every catalogue entry not built yet (tuned_tally.catalogue).

A figure the project states (a bound, a tolerance, a target) and does not
meet yet is a row of unmet.yaml: the cell or counter, the figure, its target
and what was measured, both numbers with a unit (the target with its sense,
`<=`, `<`, `>=` or `>`), the repeatability of that measurement (how far a
new one may move without a change to the design, and why) and why it is not
met.  Nothing else excuses a test: no test is skipped or marked xfail
(tests/no_skips.py, tests/test_ci.py), CI prints this list at the end of every
run, and no release is cut while it holds a row (tuned_tally.release).

Tests of a figure go through `gate()`, which takes the measured number and
the limit, never a yes/no:
- met and not listed: passes; met but still listed: fails (remove the row);
- unmet and not listed: fails; unmet and listed: passes only if the row's
  target is this limit and the new figure is no worse than the listed one by
  more than the row's repeatability (the list is a ratchet: it only improves).
Every row must be gated by some test of a full run (`orphans`).

Usage: python -m tuned_tally.unmet [LIST [CATALOGUE]]   (prints the list, exit 0)
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import TallyError

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "unmet.yaml"
FIELDS = ("subject", "figure", "target", "measured", "repeatability", "why")
SENSES = {"<=": lambda v, lim: v <= lim, "<": lambda v, lim: v < lim,
          ">=": lambda v, lim: v >= lim, ">": lambda v, lim: v > lim}
_NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?(?:e-?[0-9]+)?)"
_QUANTITY = re.compile(rf"^{_NUMBER}\s*([A-Za-z%/]+)$")
_TARGET = re.compile(rf"^(<=|<|>=|>)\s*{_NUMBER}\s*([A-Za-z%/]+)$")
_REPEAT = re.compile(rf"^{_NUMBER}\s*([A-Za-z%/]+)\s*:\s*(\S.*)$")

# (subject, figure) of every gate() call of this process: a full test run
# must gate every row of the list (orphans)
GATED: set[tuple[str, str]] = set()


@dataclass(frozen=True)
class Row:
    subject: str        # a cell or counter name
    figure: str         # what is measured, as the tests name it
    sense: str          # <=, <, >= or >
    target: float
    measured: float
    unit: str
    repeat: float       # how far a new measurement may move (in `repeat_unit`)
    repeat_unit: str    # `unit` or %
    repeat_why: str
    why: str

    def text(self) -> str:
        return (f"{self.subject}: {self.figure}: target {self.sense} {self.target:g} {self.unit}, "
                f"measured {self.measured:g} {self.unit} (repeatability {self.repeat:g} "
                f"{self.repeat_unit}): {self.why}")

    def tolerance(self) -> float:
        """The repeatability in the figure's own unit."""
        return abs(self.measured) * self.repeat / 100 if self.repeat_unit == "%" else self.repeat


def _row(path, i: int, item: dict) -> Row:
    where = f"unmet[{i}]"
    for f in FIELDS:
        if not str(item.get(f) or "").strip():
            raise TallyError(str(path), f"{where}.{f}", "missing")
    extra = set(item) - set(FIELDS)
    if extra:
        raise TallyError(str(path), f"{where}.{sorted(extra)[0]}", "unknown field")
    t = _TARGET.match(str(item["target"]).strip())
    if not t:
        raise TallyError(str(path), f"{where}.target",
                         f"{item['target']!r}: a sense, a number and a unit, e.g. '<= 30 ps'")
    m = _QUANTITY.match(str(item["measured"]).strip())
    if not m:
        raise TallyError(str(path), f"{where}.measured",
                         f"{item['measured']!r}: a number and a unit, e.g. '41 ps'")
    if m.group(2) != t.group(3):
        raise TallyError(str(path), f"{where}.measured",
                         f"unit {m.group(2)} is not the target's {t.group(3)}")
    r = _REPEAT.match(str(item["repeatability"]).strip())
    if not r:
        raise TallyError(str(path), f"{where}.repeatability",
                         "a number, a unit and why, e.g. '2 %: seeded bench, kpex run to run'")
    if r.group(2) not in ("%", t.group(3)):
        raise TallyError(str(path), f"{where}.repeatability",
                         f"unit {r.group(2)} is neither % nor the target's {t.group(3)}")
    sense, target, unit = t.group(1), float(t.group(2)), t.group(3)
    measured = float(m.group(1))
    if SENSES[sense](measured, target):
        raise TallyError(str(path), f"{where}.measured",
                         f"{measured:g} {unit} meets {sense} {target:g} {unit}: not an unmet figure")
    return Row(str(item["subject"]).strip(), str(item["figure"]).strip(), sense, target,
               measured, unit, float(r.group(1)), r.group(2), r.group(3).strip(),
               str(item["why"]).strip())


def _doc(path: Path | None) -> tuple[Path, dict]:
    from .spec.cell_spec import read_yaml
    path = Path(path or LIST)
    doc, _src = read_yaml(path)
    if not isinstance(doc, dict) or not isinstance(doc.get("unmet"), list):
        raise TallyError(str(path), "unmet", "must be a list (empty when every figure is met)")
    extra = set(doc) - {"unmet", "not_built"}
    if extra:
        raise TallyError(str(path), sorted(extra)[0], "unknown field")
    return path, doc


def load_not_built(path: Path | None = None) -> dict[str, str]:
    """Catalogue entry id -> why it is not built, as the list names them."""
    path, doc = _doc(path)
    items = doc.get("not_built") or []
    if not isinstance(items, list):
        raise TallyError(str(path), "not_built", "must be a list")
    out: dict[str, str] = {}
    for i, item in enumerate(items):
        where = f"not_built[{i}]"
        if not isinstance(item, dict) or set(item) != {"id", "why"} or not str(item["why"]).strip():
            raise TallyError(str(path), where, "an id and why, nothing else")
        if str(item["id"]) in out:
            raise TallyError(str(path), where, f"{item['id']} listed twice")
        out[str(item["id"])] = str(item["why"]).strip()
    return out


def load(path: Path | None = None) -> list[Row]:
    path, doc = _doc(path)
    rows = []
    for i, item in enumerate(doc["unmet"]):
        if not isinstance(item, dict):
            raise TallyError(str(path), f"unmet[{i}]", "must be a mapping")
        rows.append(_row(path, i, item))
    keys = [(r.subject, r.figure) for r in rows]
    for k in keys:
        if keys.count(k) > 1:
            raise TallyError(str(path), "unmet", f"{k[0]} {k[1]} listed twice")
    return rows


def lookup(subject: str, figure: str, rows: list[Row] | None = None) -> Row | None:
    rows = load() if rows is None else rows
    return next((r for r in rows if (r.subject, r.figure) == (subject, figure)), None)


def gate(subject: str, figure: str, measured: float, sense: str, limit: float, unit: str,
         detail: str = "", rows: list[Row] | None = None) -> None:
    """The only way a test may accept an unmet figure (see the module doc).
    `measured` and `limit` are numbers in `unit`; `sense` says which side of
    the limit meets it.  Raises AssertionError naming the figure."""
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r}: one of {', '.join(SENSES)}")
    GATED.add((subject, figure))
    met = SENSES[sense](measured, limit)
    row = lookup(subject, figure, rows)
    what = f"{subject} {figure} = {measured:g} {unit} against {sense} {limit:g} {unit}" + \
        (f" ({detail})" if detail else "")
    if row is None:
        if not met:
            raise AssertionError(f"{what}: not met, and not in unmet.yaml")
        return
    if (row.sense, row.unit) != (sense, unit) or abs(row.target - limit) > 1e-9 * max(1, abs(limit)):
        raise AssertionError(f"{what}: unmet.yaml lists the target as {row.sense} {row.target:g} "
                             f"{row.unit}: the row names another limit")
    if met:
        raise AssertionError(f"{what}: met, but unmet.yaml still lists it: remove the row")
    worse = measured - row.measured if sense in ("<=", "<") else row.measured - measured
    if worse > row.tolerance() + 1e-12 * max(1, abs(row.measured)):
        raise AssertionError(f"{what}: worse than the {row.measured:g} {unit} unmet.yaml lists "
                             f"by more than its repeatability ({row.repeat:g} {row.repeat_unit})")


def orphans(rows: list[Row], gated: set[tuple[str, str]]) -> list[Row]:
    """Rows no gate() call of a full test run named (mistyped or stale)."""
    return [r for r in rows if (r.subject, r.figure) not in gated]


def listing_errors(missing, listed: dict[str, str]) -> list[str]:
    """Where the list's not_built differs from what the catalogue finds
    unbuilt: an unbuilt entry not listed, a listed one built (or unknown)."""
    ids = [e.id for e in missing]
    return ([f"{i}: not built, and not listed in unmet.yaml (not_built)" for i in ids
             if i not in listed]
            + [f"{i}: listed in unmet.yaml (not_built) but built, or in no catalogue entry"
               for i in listed if i not in ids])


def render(rows: list[Row], missing=(), listed: dict[str, str] | None = None) -> str:
    """The list CI prints: the measured shortfalls, then the catalogue
    entries not built (tuned_tally.catalogue) with why the list gives."""
    missing, listed = list(missing), listed or {}
    if not rows and not missing:
        return "no unmet figures\n"
    lines = [f"{len(rows) + len(missing)} unmet figure(s): {len(rows)} measured "
             f"(unmet.yaml), {len(missing)} not built (catalogue.yaml):"]
    lines += [f"- {r.text()}" for r in rows]
    lines += [f"- {e.id} (section {e.section}): {e.what}: not built "
              f"({listed.get(e.id, 'not listed in unmet.yaml')})" for e in missing]
    return "\n".join(lines) + "\n"


def ledger(unmet_list: Path | None = None, catalogue_path: Path | None = None,
           root: Path = ROOT) -> tuple[list[Row], list]:
    """(rows of unmet.yaml, catalogue entries not built): the release's ledger."""
    from . import catalogue
    return load(unmet_list), catalogue.not_built(catalogue.load(catalogue_path), root)


# pytest's ways of not running a test, or of passing one that fails
SKIP_NAMES = {"skip", "skipif", "xfail", "importorskip"}


def find_skips(paths) -> list[str]:
    """`file:line: name` of every use of a pytest skip or xfail (decorator,
    call or attribute) in the given Python files: only this list may excuse."""
    import ast
    found: list[tuple[str, int, str]] = []
    for f in paths:
        tree = ast.parse(Path(f).read_text(), filename=str(f))
        for node in ast.walk(tree):
            name = (node.attr if isinstance(node, ast.Attribute)
                    else node.id if isinstance(node, ast.Name) else None)
            if name in SKIP_NAMES:
                found.append((str(f), node.lineno, name))
            elif isinstance(node, ast.ImportFrom) and any(a.name in SKIP_NAMES
                                                          for a in node.names):
                found.append((str(f), node.lineno, f"import of {node.module}"))
    return [f"{f}:{line}: {what}" for f, line, what in sorted(found)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        listed = load_not_built(Path(argv[0]) if argv else None)
        rows, missing = ledger(Path(argv[0]) if argv else None,
                               Path(argv[1]) if len(argv) > 1 else None)
    except TallyError as e:
        print(f"tuned-tally: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(render(rows, missing, listed))
    return 0


if __name__ == "__main__":
    sys.exit(main())

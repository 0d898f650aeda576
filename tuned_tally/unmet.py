"""The one list of unmet figures (`unmet.yaml` at the repository root).

A figure the project states (a bound, a tolerance, a target) and does not
meet yet is a row here: the cell or counter, the figure, its target, what was
measured and why.  Nothing else excuses a test: no test is skipped or marked
xfail (tests/test_no_skips.py), CI prints this list at the end of every run,
and no release is cut while it holds a row (tuned_tally.release).

Tests of a figure go through `gate()`: a met figure passes only if the list
does not carry it (a stale row fails), an unmet one only if the list does.

Usage: python -m tuned_tally.unmet [LIST]   (prints the list, exit 0)
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import TallyError

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "unmet.yaml"
FIELDS = ("subject", "figure", "target", "measured", "why")


@dataclass(frozen=True)
class Row:
    subject: str      # a cell or counter name
    figure: str       # what is measured, as the tests name it
    target: str
    measured: str
    why: str


def load(path: Path | None = None) -> list[Row]:
    path = Path(path or LIST)
    try:
        doc = yaml.safe_load(path.read_text())
    except OSError as e:
        raise TallyError(str(path), "(file)", f"cannot read: {e.strerror}") from None
    except yaml.YAMLError as e:
        raise TallyError(str(path), "(yaml)", f"syntax error: {str(e).splitlines()[0]}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("unmet"), list):
        raise TallyError(str(path), "unmet", "must be a list (empty when every figure is met)")
    rows = []
    for i, item in enumerate(doc["unmet"]):
        if not isinstance(item, dict):
            raise TallyError(str(path), f"unmet[{i}]", "must be a mapping")
        for f in FIELDS:
            if not str(item.get(f) or "").strip():
                raise TallyError(str(path), f"unmet[{i}].{f}", "missing")
        extra = set(item) - set(FIELDS)
        if extra:
            raise TallyError(str(path), f"unmet[{i}].{sorted(extra)[0]}", "unknown field")
        rows.append(Row(*(str(item[f]).strip() for f in FIELDS)))
    keys = [(r.subject, r.figure) for r in rows]
    for k in keys:
        if keys.count(k) > 1:
            raise TallyError(str(path), "unmet", f"{k[0]} {k[1]} listed twice")
    return rows


def lookup(subject: str, figure: str, rows: list[Row] | None = None) -> Row | None:
    rows = load() if rows is None else rows
    return next((r for r in rows if (r.subject, r.figure) == (subject, figure)), None)


def gate(subject: str, figure: str, met: bool, detail: str,
         rows: list[Row] | None = None) -> None:
    """The only way a test may accept an unmet figure.  Raises AssertionError
    when the figure is unmet and not listed, or met but still listed."""
    row = lookup(subject, figure, rows)
    if met and row is not None:
        raise AssertionError(f"{subject} {figure} is met ({detail}) but unmet.yaml still "
                             f"lists it: remove the row")
    if not met and row is None:
        raise AssertionError(f"{subject} {figure} not met: {detail} (not in unmet.yaml)")


def render(rows: list[Row]) -> str:
    if not rows:
        return "no unmet figures\n"
    lines = [f"{len(rows)} unmet figure(s) (unmet.yaml):"]
    lines += [f"- {r.subject}: {r.figure}: target {r.target}, measured {r.measured} ({r.why})"
              for r in rows]
    return "\n".join(lines) + "\n"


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
        rows = load(Path(argv[0]) if argv else None)
    except TallyError as e:
        print(f"tuned-tally: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(render(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

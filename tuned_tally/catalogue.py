"""The first release as the specification names it (`catalogue.yaml` at the
repository root, written from the tuned-tally specification, sections 7-14),
and which of it is built.

Each entry says how the project knows it is built (see the file's head): a
cell spec, a counter spec with given fields, a committed report holding a
named figure, or a test function that CI runs.  An entry not built is a row
of the list of unmet figures (unmet.yaml, not_built, with why), printed by CI
beside the measured shortfalls; no release is cut while either holds a row.

Usage: python -m tuned_tally.catalogue [CATALOGUE [ROOT]]   (prints what is not built)
"""
from __future__ import annotations

import ast
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import TallyError
from .spec.cell_spec import read_yaml

ROOT = Path(__file__).resolve().parents[1]
CATALOGUE = ROOT / "catalogue.yaml"
EVIDENCE = ("cell", "counters", "report", "test")
ENTRY_FIELDS = {"id", "section", "what", "built_when"}
FAMILY_FIELDS = {"family", "section", "functions", "drives", "names"}


@dataclass(frozen=True)
class Entry:
    id: str
    section: str
    what: str
    kind: str          # one of EVIDENCE
    evidence: object   # what that kind reads


def _str(path, where, item, key) -> str:
    v = item.get(key)
    if not isinstance(v, (str, int, float)) or not str(v).strip():
        raise TallyError(str(path), f"{where}.{key}", "missing")
    return str(v).strip()


def _mapping(path, where: str, item, fields: set) -> dict:
    if not isinstance(item, dict):
        raise TallyError(str(path), where, "must be a mapping")
    extra = set(item) - fields
    if extra:
        raise TallyError(str(path), f"{where}.{sorted(extra)[0]}", "unknown field")
    return item


def _cells(path, doc) -> list[Entry]:
    out = []
    for i, fam in enumerate(doc.get("cells") or []):
        where = f"cells[{i}]"
        _mapping(path, where, fam, FAMILY_FIELDS)
        section = _str(path, where, fam, "section")
        family = _str(path, where, fam, "family")
        if fam.get("names"):
            names = [f"mcml_{n}" for n in fam["names"]]
        elif fam.get("functions") and fam.get("drives"):
            names = [f"mcml_{f}_{d}" for f in fam["functions"] for d in fam["drives"]]
        else:
            raise TallyError(str(path), f"{where}.names", "give names, or functions and drives")
        out += [Entry(n, section, f"{n} ({family}), built and signed off like every cell",
                      "cell", n) for n in names]
    return out


def load(path: Path | None = None) -> list[Entry]:
    path = Path(path or CATALOGUE)
    doc, _src = read_yaml(path)
    if not isinstance(doc, dict) or not isinstance(doc.get("entries"), list):
        raise TallyError(str(path), "entries", "must be a list")
    out = _cells(path, doc)
    for i, item in enumerate(doc["entries"]):
        where = f"entries[{i}]"
        _mapping(path, where, item, ENTRY_FIELDS)
        bw = item.get("built_when")
        if not isinstance(bw, dict) or len(bw) != 1 or next(iter(bw)) not in EVIDENCE:
            raise TallyError(str(path), f"{where}.built_when",
                             f"one of {', '.join(EVIDENCE)}")
        kind, ev = next(iter(bw.items()))
        if kind == "report" and not (isinstance(ev, dict) and ev.get("file") and ev.get("has")):
            raise TallyError(str(path), f"{where}.built_when.report", "needs file and has")
        if kind == "counters" and not (isinstance(ev, dict) and ev):
            raise TallyError(str(path), f"{where}.built_when.counters", "needs fields to match")
        if kind == "test" and "::" not in str(ev):
            raise TallyError(str(path), f"{where}.built_when.test", "FILE::NAME")
        out.append(Entry(_str(path, where, item, "id"), _str(path, where, item, "section"),
                         _str(path, where, item, "what"), kind, ev))
    ids = [e.id for e in out]
    for e in ids:
        if ids.count(e) > 1:
            raise TallyError(str(path), "entries", f"{e} named twice")
    return out


def _test_exists(root: Path, ref: str) -> bool:
    file, _, name = ref.partition("::")
    f = root / file
    if not f.exists():
        return False
    tree = ast.parse(f.read_text(), filename=str(f))
    return any(isinstance(n, ast.FunctionDef) and n.name == name for n in tree.body)


def _counter_specs(root: Path) -> list[dict]:
    out = []
    for f in sorted((root / "counters").glob("*.yaml")):
        try:
            doc = yaml.safe_load(f.read_text())
        except yaml.YAMLError:
            doc = None
        if isinstance(doc, dict):
            out.append(doc)
    return out


def built(entry: Entry, root: Path = ROOT) -> bool:
    """Whether `entry` is built in the project at `root`."""
    if entry.kind == "cell":
        return (root / "cells" / f"{entry.evidence}.yaml").exists()
    if entry.kind == "counters":
        want = {k: str(v) for k, v in entry.evidence.items()}
        return any(all(str(spec.get(k)) == v for k, v in want.items())
                   for spec in _counter_specs(root))
    if entry.kind == "report":
        f = root / entry.evidence["file"]
        return f.exists() and str(entry.evidence["has"]) in f.read_text()
    return _test_exists(root, str(entry.evidence))


def not_built(entries: list[Entry] | None = None, root: Path = ROOT) -> list[Entry]:
    entries = load() if entries is None else entries
    return [e for e in entries if not built(e, root)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        entries = load(Path(argv[0]) if argv else None)
        missing = not_built(entries, Path(argv[1]) if len(argv) > 1 else ROOT)
    except TallyError as e:
        print(f"tuned-tally: {e}", file=sys.stderr)
        return 2
    print(f"{len(entries) - len(missing)} of {len(entries)} catalogue entries built")
    for e in missing:
        print(f"- {e.id} (section {e.section}): {e.what}: not built")
    return 0


if __name__ == "__main__":
    sys.exit(main())

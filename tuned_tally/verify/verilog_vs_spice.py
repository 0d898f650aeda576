"""The built Verilog model against the extracted ngspice run, step by step.

The transitions bench (characterize/logic_bench.py) records, per corner, the
stimulus its deck applied (results["extracted"][corner]["transitions"]
["stimulus"]: per input signal its initial bit and its edges as (ramp start
time, bit), and the ramp time) and, for every step window, the sample time
(end of the window - 1 ps) and the output bit the simulation MEASURED there
(sign of V(Z) - V(ZN), or Q/QN), plus one sample of the state before the
first step ("initial": the OP state of a combinational cell or latch; the end
of the flip-flop's preamble cycle, whose clock edge sets Q; the counter
bit's likewise, an SCK edge in shift mode).

Here an iverilog testbench replays that stimulus on the cell's .v file:

- every signal X drives the pair X / XN = ~X, switching at the input's
  differential crossing (ramp start + ramp / 2), on a 1 fs time scale;
- the whole replay starts SETTLE_S after time 0, where (at 1 fs, as
  events) the inputs take their initial bits: the ngspice run starts from
  a DC operating point, the model from x, and its path delays must pass
  before the first sample;
- edges at the same instant are applied clock first (CK, SCK, then the
  other signals in pin order; see below; the counter bit's sequence has no
  two edges at one instant: S changes a half period after the clocks fell);
- the model's output pair is strobed at each recorded sample time; the
  model's bit is 1 for (O, ON) = (1, 0), 0 for (0, 1), and anything else
  ("x", "z", O = ON) is reported as it is, and disagrees.

The latch's race steps (D changes as CK closes, both ramps at the same
instant: the bench times nothing there and expects no value) are compared
like every other step, against what the spice run measured.  The transistor
latch's setup/hold window lies before its closing edge (dlat x1 extracted,
tt and ss: setup 142..150 ps, hold -134..-145 ps, in the Liberty and the
model's $setup/$hold), so a D change at the edge comes after the window
and the latch keeps the old D (measured in every race step); the model, whose
always @* reads CK and D in the same time step, keeps it too when the clock
edge is applied first: the latch re-evaluates with CK = 0 whether the
simulator runs it at once or at the end of the assignments.  With D applied
first, a simulator that re-evaluated at once would take the new D, which is
a scheduling artefact, not the model's specified behaviour.  iverilog does
not check $setup/$hold ("Timing checks are not supported"): those
statements are not part of this comparison.

The .v file carries one set of (tt) path delays; the ss run is replayed with
them as well.  The samples sit at the end of each window (the bench's steps
are 8 output time constants long), so the delays only have to fit a window.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ..errors import TallyError

SETTLE_S = 10e-9          # s of initial inputs before the replay starts (model from x)
CLOCKS = ("CK", "SCK")    # applied first among edges of one instant
FS = 1e-15


@dataclasses.dataclass
class Step:
    label: str
    t_sample_s: float
    spice: int
    verilog: str = "?"     # "0", "1", or the raw pair (e.g. "xx") when not complementary

    @property
    def agrees(self) -> bool:
        return self.verilog == str(self.spice)


@dataclasses.dataclass
class Comparison:
    cell: str
    corner: str
    steps: list

    @property
    def disagreements(self) -> list[tuple[str, int, str]]:
        """(step label, spice bit, verilog bit) of every step that differs."""
        return [(s.label, s.spice, s.verilog) for s in self.steps if not s.agrees]


def _module(v_text: str, source: str) -> dict:
    """Name, port list, inputs and outputs of the (single) module of a .v file."""
    v_text = re.sub(r"//[^\n]*|/\*.*?\*/", "", v_text, flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", v_text)
    if not m:
        raise TallyError(source, "module", "no module header found")

    def decl(kind):
        names = []
        for d in re.findall(rf"\b{kind}\s+([^;]+);", v_text):
            names += [n.strip() for n in d.split(",") if n.strip()]
        return names
    return {"name": m.group(1), "ports": [p.strip() for p in m.group(2).split(",")],
            "inputs": decl("input"), "outputs": decl("output"), "inouts": decl("inout")}


def _load_results(results) -> dict:
    if isinstance(results, dict):
        return results
    p = Path(results)
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise TallyError(str(p), "(results)", f"cannot read: {e}") from None


def _transitions(res: dict, corner: str, source: str) -> dict:
    try:
        tr = res["extracted"][corner]["transitions"]
    except (KeyError, TypeError):
        raise TallyError(source, f"extracted.{corner}.transitions",
                         "missing (the transitions bench runs at tt and ss)") from None
    for k in ("stimulus", "initial"):
        if k not in tr:
            raise TallyError(source, f"extracted.{corner}.transitions.{k}",
                             "missing: results made before the bench recorded its stimulus; "
                             "rebuild the cell")
    return tr


def steps_of(tr: dict, kind: str | None = None) -> list[Step]:
    """The compared steps: the initial state, then every step window."""
    first = {"dff": "preamble edge (Q from D)",
             "cbit": "preamble edge (Q from SI, shift mode)"}.get(kind, "initial state")
    out = [Step(first, tr["initial"]["t_sample_s"], int(tr["initial"]["out_measured"]))]
    for e in tr["per_transition"]:
        if "out_measured" not in e:
            raise TallyError("transitions", f"per_transition[{e.get('at')}]",
                             "no out_measured: rebuild the cell")
        out.append(Step(e["at"], e["t_sample_s"], int(e["out_measured"])))
    return out


def _fs(t: float) -> int:
    return int(round(t / FS))


def testbench(mod: dict, stimulus: dict, steps: list[Step]) -> str:
    """iverilog testbench (timescale 1fs) replaying `stimulus` on module `mod`
    and strobing its output pair at every step's sample time."""
    ins, outs = set(mod["inputs"]), mod["outputs"]
    sigs = list(stimulus["inputs"])
    for s in sigs:
        if s not in ins or s + "N" not in ins:
            raise TallyError(mod["name"], s, f"stimulus signal without the input pair {s}/{s}N")
    driven = {p for s in sigs for p in (s, s + "N")}
    if ins - driven:
        raise TallyError(mod["name"], ",".join(sorted(ins - driven)),
                         "model input(s) the stimulus does not drive")
    pairs = [o for o in outs if o + "N" in outs]
    if len(pairs) != 1:
        raise TallyError(mod["name"], "outputs", f"expected one output pair O/ON, got {outs}")
    o = pairs[0]
    t0 = SETTLE_S
    half = stimulus["ramp_s"] / 2
    order = {s: (s not in CLOCKS, k) for k, s in enumerate(sigs)}
    events: dict[int, list] = {}
    for s in sigs:
        for t, v in stimulus["inputs"][s]["edges"]:
            events.setdefault(_fs(t0 + t + half), []).append((order[s], s, int(v)))
    L = ["`timescale 1fs/1fs", "module tt_replay;", f"  reg {', '.join(sorted(driven))};"]
    wires = [p for p in mod["ports"] if p not in driven]
    L.append(f"  wire {', '.join(wires)};")
    L.append(f"  {mod['name']} dut ({', '.join(f'.{p}({p})' for p in mod['ports'])});")
    # the initial bits 1 fs in, as events: a declaration initializer raises
    # none, and a latch's always @* would hold x until its inputs changed
    L.append("  initial begin")
    L.append("    #1;")
    for s in sigs:
        v = int(stimulus["inputs"][s]["init"])
        L.append(f"    {s} = 1'b{v}; {s}N = 1'b{1 - v};")
    now = 1
    for tf in sorted(events):
        L.append(f"    #{tf - now};")
        for _, s, v in sorted(events[tf]):
            L.append(f"    {s} = 1'b{v}; {s}N = 1'b{1 - v};")
        now = tf
    L.append("  end")
    L.append("  initial begin")
    now = 0
    for k, st in enumerate(steps):
        tf = _fs(t0 + st.t_sample_s)
        L.append(f"    #{tf - now} $strobe(\"S %0d %b%b\", {k}, {o}, {o}N);")
        now = tf
    L.append("    #1 $finish;")
    L.append("  end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def _run(v_file: Path, tb: str, work: Path) -> tuple[list[str], str]:
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(tb)
    vvp_file = work / "tb.vvp"
    try:
        c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp_file),
                            str(work / "tb.v"), str(v_file)],
                           capture_output=True, text=True)
    except FileNotFoundError:
        raise TallyError("iverilog", "(PATH)", "not found") from None
    if c.returncode:
        raise TallyError(str(v_file), "(iverilog)", (c.stderr or c.stdout).strip().replace("\n", " | "))
    try:
        r = subprocess.run(["vvp", "-n", str(vvp_file)], capture_output=True, text=True,
                           cwd=work)
    except FileNotFoundError:
        raise TallyError("vvp", "(PATH)", "not found") from None
    if r.returncode:
        raise TallyError(str(v_file), "(vvp)", (r.stderr or r.stdout).strip().replace("\n", " | "))
    return r.stdout.splitlines(), c.stderr + r.stderr


def compare(v_file, results, corner: str, work_dir=None) -> Comparison:
    """Replay the `corner` transitions run of `results` (dict or the cell's
    JSON path) on the Verilog model `v_file`; every step with both bits."""
    v_file = Path(v_file)
    try:
        v_text = v_file.read_text()
    except OSError as e:
        raise TallyError(str(v_file), "(verilog)", f"cannot read: {e}") from None
    src = str(results) if not isinstance(results, dict) else "results"
    res = _load_results(results)
    mod = _module(v_text, str(v_file))
    tr = _transitions(res, corner, src)
    kind = res["extracted"][corner].get("kind")
    steps = steps_of(tr, kind)
    tb = testbench(mod, tr["stimulus"], steps)
    if work_dir is None:
        with tempfile.TemporaryDirectory(prefix="tt_vvs_") as d:
            lines, _ = _run(v_file, tb, Path(d))
    else:
        lines, _ = _run(v_file, tb, Path(work_dir))
    got = {}
    for ln in lines:
        f = ln.split()
        if len(f) == 3 and f[0] == "S":
            got[int(f[1])] = f[2]
    if len(got) != len(steps):
        raise TallyError(str(v_file), "(vvp)", f"{len(got)} samples for {len(steps)} steps")
    for k, st in enumerate(steps):
        pair = got[k].lower()
        st.verilog = {"10": "1", "01": "0"}.get(pair, pair)
    return Comparison(mod["name"], corner, steps)


def check(v_file, results, corner: str, work_dir=None) -> list[tuple[str, int, str]]:
    """The disagreements (step label, spice bit, verilog bit); [] if none."""
    return compare(v_file, results, corner, work_dir).disagreements


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m tuned_tally.verify.verilog_vs_spice",
        description="Replay each cell's extracted ngspice transitions run on its built "
                    ".v model (iverilog) and compare the output step by step.")
    ap.add_argument("--lib", required=True, help="build folder holding CELL/CELL.v and CELL/CELL.json")
    ap.add_argument("--corner", action="append", choices=("tt", "ss"),
                    help="corner(s) to replay (default: tt and ss)")
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)
    corners = args.corner or ["tt", "ss"]
    lib = Path(args.lib)
    bad = 0
    try:
        for cell in args.cells:
            for corner in corners:
                c = compare(lib / cell / f"{cell}.v", lib / cell / f"{cell}.json", corner)
                d = c.disagreements
                race = sum("race" in s.label for s in c.steps)
                print(f"{cell} {corner}: {len(c.steps)} steps compared"
                      + (f" ({race} race steps)" if race else "")
                      + f", {len(d)} disagreement(s)")
                for label, sp, vl in d:
                    print(f"  {label}: spice {sp}, verilog {vl}")
                bad += len(d)
    except TallyError as e:
        print(str(e), file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

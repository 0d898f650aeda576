"""Column counters: the built columns (make counters) signed off, counting
and shifting in the extracted simulation, their damaged copies failing; the
column's own checks failing just past their limits; bad counter specs."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import ROOT
from tuned_tally import unmet
from tuned_tally.counter import plan
from tuned_tally.counter.route import M4, M5, Grid, Net, route
from tuned_tally.counter.signoff import bias_track_gaps
from tuned_tally.errors import TallyError
from tuned_tally.spec import load_counter_spec
from tuned_tally.layout.gds import PR_BOUNDARY

CBUILD = ROOT / "build" / "counters"
SIMULATED = "mcml_ripple4_x1"
WIDE = "mcml_ripple16_x1"
CASES = Path(__file__).parent / "cases" / "counters"


def column(name: str) -> dict:
    f = CBUILD / name / f"{name}.json"
    if not f.exists():
        pytest.fail(f"{f} not built: run `make counters` first (make test does)")
    return json.loads(f.read_text())


@pytest.fixture(scope="module")
def col4():
    return column(SIMULATED)


# ------------------------------------------------------------ the columns

@pytest.mark.parametrize("name", (SIMULATED, WIDE))
def test_column_is_signed_off(name):
    """Kit DRC (no density) 0, kit LVS PASS against the counter-spec CDL, and
    every row's RFN/RFP track one piece edge to edge."""
    d = column(name)
    spec = load_counter_spec(ROOT / "counters" / f"{name}.yaml")
    s = d["signoff"]
    assert s["drc"] == {}
    assert s["lvs_pass"] is True and "match" in s["lvs"]
    assert s["bias_track_gaps"] == []
    g = d["geometry"]
    assert g["rows"] == spec.bits + 1                       # the bits and the dummy
    assert g["height_um"] == pytest.approx(3.78 * (spec.bits + 1))
    # tap + two 8-site channels + the bit, in whole sites
    assert g["width_um"] == pytest.approx(0.96 + 2 * 3.84 + 83.52)
    assert round(g["width_um"] / 0.48, 6) == int(round(g["width_um"] / 0.48))


def test_column_lef_is_a_block_with_the_column_pins():
    name = SIMULATED
    text = (CBUILD / name / f"{name}.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    d = column(name)["geometry"]
    assert f"SIZE {d['width_um']:g} BY {d['height_um']:g} ;" in text
    pins = {ln.split()[1] for ln in text.splitlines() if ln.startswith("  PIN ")}
    assert pins == set(plan.COLUMN_PINS)        # Q0.. are labels, not pins


def test_column_cdl_is_the_counter_specs_netlist():
    """The CDL holds one X card per plan instance, each cell's subckt once,
    and the column's pins; nothing of the layout."""
    name = SIMULATED
    spec = load_counter_spec(ROOT / "counters" / f"{name}.yaml")
    text = (CBUILD / name / f"{name}.cdl").read_text()
    subckts = [ln.split()[1] for ln in text.splitlines() if ln.upper().startswith(".SUBCKT")]
    assert subckts[-1] == name and len(set(subckts)) == len(subckts)
    head = next(ln for ln in text.splitlines() if ln.upper().startswith(f".SUBCKT {name.upper()}")
                or ln.startswith(f".SUBCKT {name}"))
    assert head.split()[2:] == list(plan.COLUMN_PINS)
    body = text[text.index(head):]
    xs = [ln.split()[0] for ln in body.splitlines() if ln.startswith("X")]
    assert sorted(xs) == sorted(i.name for i in plan.instances(spec))
    assert len(xs) == 4 * (spec.bits + 1)


@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_column_counts_and_shifts_extracted(col4, corner):
    """kpex of the whole column, ngspice: every value 0..15, the wrap, the
    count shifted out MSB first equal to the count."""
    r = col4["simulation"][corner]
    n = col4["spec"]["bits"]
    assert r["counts_ok"] is True
    states = r["states"]
    count_from = next(i for i, e in enumerate(r["expected"]) if e is not None)
    assert set(range(2 ** n)) <= set(states[count_from:])
    assert r["stream"] == r["stream_expected"] == [0, 0, 1, 1]
    assert r["stream_ok"] is True


@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_column_per_bit_delays(col4, corner):
    """Every bit's CK->Q is a real delay of the order of the bit's own
    (reports/mcml_cbit_x1.md: 481..521 ps) and the spread of the per-bit
    means is held to the counter spec's bound."""
    r = col4["simulation"][corner]
    bits = r["ck_q_bits"]
    assert len(bits) == col4["spec"]["bits"]
    for b in bits:
        assert 0.3e-9 < b["mean_s"] < 1.2e-9
        assert b["rise"]["min_s"] <= b["rise"]["mean_s"] <= b["rise"]["max_s"]
    means = [b["mean_s"] for b in bits]
    spread = max(means) - min(means)
    assert r["spread_s"] == pytest.approx(spread)
    bound = col4["spec"]["spread_bound_s"][corner]
    unmet.gate(SIMULATED, f"spread_{corner}", spread * 1e12, "<=",
               bound * 1e12, "ps")


def test_column_counts_periodic_hits_at_500mhz_at_ss(col4):
    """Section 8.4: 19 hits at 500 MHz at ss from a cleared column, read out
    after the ripple settles: 19 mod 16 = 3."""
    r = col4["count_rate"]
    assert r["rate_hz"] == 500e6 and r["corner"] == "ss" and r["hits"] == 19
    assert r["cleared"] is True and r["stream_expected"] == [0, 0, 1, 1]
    wrong = sum(a != b for a, b in zip(r["stream"], r["stream_expected"]))
    assert len(r["stream"]) == len(r["stream_expected"]) and r["ok"] == (wrong == 0)
    unmet.gate(SIMULATED, "count_rate_500mhz_ss", wrong, "<=", 0, "bits",
               f"read out {r['stream']} against {r['stream_expected']}")


def test_column_current_is_its_bits(col4):
    """The column draws its five bits' tails (4 x 40 uA each, the dummy
    included) and the clock buffer of the bench: within 20 %."""
    r = col4["simulation"]["tt"]
    bits = col4["spec"]["bits"] + 1
    assert r["supply_current_a"] == pytest.approx(bits * 4 * 40e-6, rel=0.2)


# ------------------------------------------------------------ damaged copies

def test_swapped_select_fails_and_swaps_count_and_shift(col4):
    """S and SN exchanged inside the bit (by script from the GDS): the bit's
    LVS and the column's fail; extracted, the column counts with S = 1 and
    shifts with S = 0 at tt and ss."""
    sw = col4["damaged"]["swap_select"]
    assert sw["shapes_moved"] >= 2
    assert sw["cell_lvs_pass"] is False
    assert sw["signoff"]["lvs_pass"] is False and sw["signoff"]["ok"] is False
    # CK pulses with S = 0 (a good column counts) and with S = 1 (it holds)
    for corner in ("tt", "ss"):
        assert sw["count_phase"][corner] == "holds"
        assert sw["final_phase"][corner] == "counts"
    good = column(SIMULATED)["simulation"]
    for corner in ("tt", "ss"):
        assert good[corner]["count_phase"] == "counts"
        assert good[corner]["final_phase"] == "holds"


def test_cut_rfp_in_one_cell_fails(col4):
    """A gap in the RFP track of the bit in one row only: the continuity check
    names that row and net alone, LVS fails, DRC stays clean."""
    cut = col4["damaged"]["cut_rfp"]
    s = cut["signoff"]
    assert s["ok"] is False
    assert [(g["row"], g["net"]) for g in s["bias_track_gaps"]] == [(1, "RFP")]
    assert s["lvs_pass"] is False
    assert s["drc"] == {}


def _column_gds(tmp_path) -> Path:
    g = CBUILD / SIMULATED / f"{SIMULATED}.gds"
    if not g.exists():
        pytest.fail(f"{g} not built: run `make counters` first")
    return g


def test_bias_check_catches_a_one_grid_gap_and_passes_whole_tracks(tmp_path):
    """Just past the limit: a 5 nm gap (one grid step) in one row's RFN is
    found and nothing else; the intact column has none."""
    from tuned_tally.counter.damage import cut_rfp
    gds = _column_gds(tmp_path)
    rows = column(SIMULATED)["geometry"]["rows"]
    assert bias_track_gaps(gds, SIMULATED, rows) == []
    out = tmp_path / "cut.gds"
    cut_rfp(gds, SIMULATED, "mcml_cbit_x1", "3", out, gap=0.005)
    gaps = bias_track_gaps(out, SIMULATED, rows)
    assert [(g["row"], g["net"]) for g in gaps] == [(3, "RFP")]
    a, b = gaps[0]["covered"][0][1], gaps[0]["covered"][1][0]
    assert b - a == pytest.approx(0.005, abs=1e-6)


def test_bias_check_finds_a_track_short_of_the_edge(tmp_path):
    """A row whose RFN stops one grid step short of the right edge fails."""
    gds = _column_gds(tmp_path)
    rows = column(SIMULATED)["geometry"]["rows"]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(SIMULATED)
    right = kdb.Region(top.begin_shapes_rec(ly.layer(*PR_BOUNDARY))).bbox().right
    li = ly.layer(10, 0)
    d = ly.dbu
    top.flatten(True)
    # the last grid step of row 0's RFN track, at the column's right edge
    y = round(1.65 / d)
    hole = kdb.Region(kdb.Box(right - round(0.005 / d), y - 200, right, y + 200))
    m2 = kdb.Region(top.shapes(li)) - hole
    top.shapes(li).clear()
    top.shapes(li).insert(m2)
    out = tmp_path / "short.gds"
    ly.write(str(out))
    gaps = bias_track_gaps(out, SIMULATED, rows)
    assert [(g["row"], g["net"]) for g in gaps] == [(0, "RFN")]


# ------------------------------------------------------------ the router

def test_router_names_the_net_it_cannot_route():
    """Two nets whose pins sit on one track, each between the other's pins,
    with Metal4 shut: the second cannot pass and the error names it."""
    grid = Grid(xs=[0.24 * k for k in range(1, 40)], ys=[0.25])
    grid.blocked |= {(M4, i, 0) for i in range(len(grid.xs))}
    a = Net("A", [[(M5, 2, 0)], [(M5, 30, 0)]])
    b = Net("B", [[(M5, 10, 0)], [(M5, 36, 0)]])
    with pytest.raises(TallyError, match="no route for net"):
        route(grid, [a, b])


def test_router_keeps_other_nets_off_a_wire_end():
    """Metal5 points within four columns of another net's point are shut
    (wire ends grown to the minimum area still keep the rule space); five
    columns away a net passes."""
    grid = Grid(xs=[0.24 * k for k in range(1, 30)], ys=[0.25, 0.66])
    grid.blocked |= {(M4, i, j) for i in range(len(grid.xs)) for j in range(2)}
    grid.take((M5, 10, 0), "X")
    assert not grid.usable((M5, 14, 0), "Y")
    assert grid.usable((M5, 15, 0), "Y")
    assert grid.usable((M5, 14, 1), "Y")          # the next track is free


# ------------------------------------------------------------ bad input

def test_bad_counter_spec_is_one_line_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "tuned_tally.cli", "counter",
                        str(CASES / "bits_17.yaml"), "--out", str(out), "--lib", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1 and "bits" in r.stderr
    assert not out.exists()


def test_counter_without_a_built_library_names_the_missing_cell(tmp_path):
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "tuned_tally.cli", "counter",
                        str(ROOT / "counters" / f"{SIMULATED}.yaml"), "--out", str(out),
                        "--lib", str(tmp_path / "nolib"), "--no-char"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2
    assert len(r.stderr.strip().splitlines()) == 1 and "mcml_" in r.stderr
    assert not out.exists()


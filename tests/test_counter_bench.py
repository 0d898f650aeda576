"""The column bench on the schematic column (tuned-tally specification,
sections 6 and 8.4): the 4-bit ripple count/shift column of mcml_cbit_x1,
written by counter.cdl from the counter spec and simulated at tt and ss
(the CDL through bench.to_ngspice), and the same column with S and SN
exchanged in its bits, which the standard sequence must tell apart.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from tuned_tally.counter import bench as CB
from tuned_tally.counter import plan
from tuned_tally.counter.cdl import column_cdl, write_column_cdl
from tuned_tally.spec.counter_spec import CounterSpec
from tuned_tally.unmet import gate

SPEC = CounterSpec(name="mcml_ripple4_x1", bits=4, kind="ripple", mode="count_shift",
                   drive=1, bias="pins", spread_bound=(("tt", 50e-12), ("ss", 60e-12)))
CORNERS = ("tt", "ss")
TAIL_A = 40e-6          # the bit's tail current (cells/mcml_cbit_x1.yaml)
BIT_TAILS = 4           # steering stages of the counter bit


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    d = tmp_path_factory.mktemp("column")
    cdl = write_column_cdl(SPEC, d / f"{SPEC.name}.cdl")
    return CB.check_column(SPEC, cdl, SPEC.name, d / "run", corners=CORNERS)


def _swapped_cdl(d):
    """The column with S and SN exchanged in mcml_cbit_x1's port list."""
    text = column_cdl(SPEC)
    head = re.compile(r"^(\.SUBCKT mcml_cbit_x1 CK CKN SCK SCKN) S SN ", re.M)
    assert len(head.findall(text)) == 1
    path = d / f"{SPEC.name}_swapped.cdl"
    path.write_text(head.sub(r"\1 SN S ", text))
    return path


def _exported_cdl(d):
    """The column as an extracted layout gives it: the nets between the bits
    and the dummy's outputs are ports too, every port in another order."""
    text = column_cdl(SPEC)
    ports = list(CB.internal_nets(SPEC.bits)) + list(reversed(plan.COLUMN_PINS))
    head = f".SUBCKT {SPEC.name} {' '.join(plan.COLUMN_PINS)}"
    assert text.count(head) == 1
    path = d / f"{SPEC.name}_ports.cdl"
    path.write_text(text.replace(head, f".SUBCKT {SPEC.name} {' '.join(ports)}"))
    return path


# a short sequence for the exported-ports column: preset, the wrap, 5 counts
SHORT = [("S", 1), ("SI", 1), ("SCK", SPEC.bits), ("S", 0), ("CK", 6)]


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    """At tt, side by side: the swapped column on the standard sequence and
    the exported-ports column on SHORT."""
    d = tmp_path_factory.mktemp("variants")
    period = CB.column_period(SPEC.bits)
    runs = {"swapped": (_swapped_cdl(d), CB.count_shift_sequence(SPEC.bits)),
            "exported": (_exported_cdl(d), SHORT)}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(CB.run_column, SPEC, cdl, SPEC.name, d / k, "tt", ev, period)
                for k, (cdl, ev) in runs.items()}
        return {k: (f.result(), runs[k][1]) for k, f in futs.items()}


# ---- the CDL (no simulation) -------------------------------------------------

def test_column_cdl_ports_instances_and_cells(tmp_path):
    path = write_column_cdl(SPEC, tmp_path / "col.cdl")
    text = path.read_text()
    assert text == column_cdl(SPEC)
    assert [p.name for p in tmp_path.iterdir()] == ["col.cdl"]
    heads = re.findall(r"^\.SUBCKT (\S+)(.*)$", text, re.M)
    names = [h[0] for h in heads]
    assert names == ["mcml_tap", "mcml_fill8", "mcml_cbit_x1", SPEC.name]
    assert heads[-1][1].split() == list(plan.COLUMN_PINS)
    top = text.split(f".SUBCKT {SPEC.name}")[1].split(".ENDS")[0]
    cards = [ln.split() for ln in top.strip().splitlines()[1:]]
    insts = plan.instances(SPEC)
    assert len(cards) == len(insts) == 4 * (SPEC.bits + 1)
    for card, inst in zip(cards, insts):
        assert card[0] == inst.name and card[-1] == inst.cell
        assert card[1:-1] == [net for _, net in inst.pins]
    bits = [c for c in cards if c[-1] == "mcml_cbit_x1"]
    assert len(bits) == SPEC.bits + 1
    # bit 2: clocked by bit 1's QN / Q, shifts in bit 1's Q
    assert bits[2][1:5] == ["QN1", "Q1", "SCK", "SCKN"] and bits[2][7:9] == ["Q1", "QN1"]
    # every cell spec named by its place in a checkout, not by an absolute path
    assert "written from cells/mcml_cbit_x1.yaml" in text and "/work/" not in text


# ---- the reference model (no simulation) -----------------------------------

def test_reference_model_of_the_standard_sequence():
    n = SPEC.bits
    events = CB.count_shift_sequence(n)
    good, swap = CB.expected(n, events), CB.expected(n, events, swapped=True)
    assert len(good) == len(swap) == 1 + 1 + n + 1 + n + (2 ** n + 3) + 1 + n + 3
    # cleared to 0, then 1 .. 15, 0 .. 3, shifted out (zeros in), CK ignored
    assert good[2 + n - 1:2 + 2 * n + 1] == [0] * (n + 2)
    count = good[2 + 2 * n + 1:2 + 2 * n + 1 + 2 ** n + 3]
    assert count == list(range(1, 2 ** n)) + [0, 1, 2, 3]
    assert good[-(n + 4):] == [3, 6, 12, 8, 0, 0, 0, 0]
    # the swapped column holds its clear through the count and counts at the end
    k_count = events.index(("CK", CB.count_pulses(n)))
    assert CB.phase_behaviour(n, events, good, k_count) == "counts"
    assert CB.phase_behaviour(n, events, good, len(events) - 1) == "holds"
    assert CB.phase_behaviour(n, events, swap, k_count) == "holds"
    assert CB.phase_behaviour(n, events, swap, len(events) - 1) == "counts"


def test_reference_model_mode_switch():
    """After a clear to 0, S falling with SCK low raises the clock of bits 1..
    (their CK is QN of the bit below): they capture; inside an SCK pulse
    nothing moves.  S rising with SCK low never captures."""
    from tuned_tally.counter.model import Column
    for inside, want in ((False, 0b1110), (True, 0)):
        c = Column(4)
        c.set("S", 1)
        c.set("SI", 0)
        for _ in range(4):
            c.pulse("SCK")
        if inside:
            c.set("SCK", 1)
        c.set("S", 0)
        c.set("SCK", 0)
        assert c.word() == want
    c = Column(4)
    c.set("S", 0)
    c.q = [1, 0, 1, 1]
    c.set("S", 1)
    assert c.word() == 0b1101


def test_clock_period_rule():
    assert CB.column_period(4) == pytest.approx(7.0e-9)     # 3 x 4 x 0.55 ns = 6.6 ns
    assert CB.column_period(5) == pytest.approx(8.5e-9)     # 8.25 ns
    assert CB.column_period(16) == pytest.approx(26.5e-9)   # 26.4 ns


# ---- the schematic column, tt and ss -----------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_column_counts_wraps_and_shifts_out(schematic, corner):
    r = schematic[corner]
    assert r["states"] == [s if e is None else e for s, e in zip(r["states"], r["expected"])]
    assert r["counts_ok"] is True
    assert r["stream"] == [0, 0, 1, 1] and r["stream_ok"] is True
    # every value reached: 0 .. 15 in the count phase
    assert set(range(2 ** SPEC.bits)) <= set(r["states"])
    # every bit's output pair opens at least 250 mV in the run: the levels regenerate
    gate(SPEC.name, f"min_level_schematic_{corner}", r["min_level_v"] * 1e3, ">", 250.0, "mV")
    assert r["period_s"] == pytest.approx(7.0e-9)


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_column_delays_spread_current(schematic, corner):
    r = schematic[corner]
    n = SPEC.bits
    for i, b in enumerate(r["ck_q_bits"]):
        for kind in ("rise", "fall"):
            st = b[kind]
            assert st["n"] >= 1, (i, kind)
            assert 0.2e-9 < st["min_s"] <= st["mean_s"] <= st["max_s"] < 1.5e-9, (i, kind, st)
        # count-mode toggles per bit: bit i toggles about (2**n + 3) / 2**i times
        toggles = b["rise"]["n"] + b["fall"]["n"]
        assert abs(toggles - (2 ** n + 3) / 2 ** i) <= 1, (i, toggles)
    for i, b in enumerate(r["sck_q_bits"]):
        assert 0.2e-9 < b["mean_s"] < 1.5e-9, (i, b)
    assert math.isfinite(r["spread_s"]) and 0 <= r["spread_s"]
    assert r["spread_bound_s"] == SPEC.spread_bound_s(corner)
    assert r["spread_ok"] is (r["spread_s"] < r["spread_bound_s"])
    gate(SPEC.name, f"spread_schematic_{corner}", r["spread_s"] * 1e12, "<",
         r["spread_bound_s"] * 1e12, "ps")
    nominal = (n + 1) * BIT_TAILS * TAIL_A          # the bits and the dummy
    i = r["supply_current_a"] / nominal * 100
    gate(SPEC.name, f"supply_current_above_schematic_{corner}", i, ">", 85.0, "%", "of the tails")
    gate(SPEC.name, f"supply_current_below_schematic_{corner}", i, "<", 105.0, "%", "of the tails")


def test_report_lines(schematic):
    lines = CB.report_lines(schematic)
    text = "\n".join(lines)
    for cn in CORNERS:
        assert f"### {cn} " in text
    rows = [ln for ln in lines if re.match(r"^\| \d+ \|", ln)]
    assert len(rows) == SPEC.bits * len(CORNERS)
    assert text.count("shifted out at Q (MSB first): 0011 (count 0011: equal)") == len(CORNERS)


# ---- S and SN exchanged in the bits; every net a port (tt) -----------------------

def test_swapped_column_follows_the_swapped_model(variants):
    res, events = variants["swapped"]
    states = res["states"]
    n = SPEC.bits
    swap = CB.expected(n, events, swapped=True)
    # the swapped model's states through the count (S = 0: it shifts, so CK
    # pulses leave it) -- not at the mode switch after it, where its bits'
    # clocks rise together and race
    k_count = events.index(("CK", CB.count_pulses(n)))
    first = CB._slot_index(events, k_count)
    span = slice(first, first + CB.count_pulses(n))
    assert states[span] == swap[span] == [0] * CB.count_pulses(n)
    # it holds where a good column counts and counts where a good one holds
    assert CB.phase_behaviour(n, events, states, k_count) == "holds"
    assert CB.phase_behaviour(n, events, states, len(events) - 1) == "counts"


def test_column_with_exported_nets_is_connected_by_name(variants, schematic):
    res, events = variants["exported"]
    assert res["internal_ports"] == sorted(CB.internal_nets(SPEC.bits))
    assert res["states"][-8:] == CB.expected(SPEC.bits, events)[-8:] == [15, 15, 0, 1, 2, 3, 4, 5]
    # the same schematic behind other ports: the same delays
    for b, ref in zip(res["ck_q_bits"], schematic["tt"]["ck_q_bits"]):
        assert b["rise"]["n"] + b["fall"]["n"] >= 1
        assert b["mean_s"] == pytest.approx(ref["mean_s"], abs=3e-12)


# ---- count rate (section 8.4) on the schematic ---------------------------------

@pytest.mark.parametrize("rate, ok", ((500e6, True), (4e9, False)))
def test_count_rate_check_counts_or_loses_hits(tmp_path, rate, ok):
    """At 500 MHz (ss) the schematic column counts every hit; at 4 GHz, far
    beyond a bit's toggle rate, the check must report hits lost."""
    cdl = write_column_cdl(SPEC, tmp_path / f"{SPEC.name}.cdl")
    r = CB.check_rate(SPEC, cdl, SPEC.name, tmp_path / "run", "ss", rate)
    assert r["cleared"] is True
    assert r["stream_expected"] == [0, 0, 1, 1]
    assert r["ok"] is ok and (r["stream"] == r["stream_expected"]) is ok

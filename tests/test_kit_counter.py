"""The kit counter (tuned-tally specification, section 9.1): a 4-bit
count/shift ripple counter of sg13g2_stdcell cells with the MCML column's
function and protocol, simulated at tt on the column bench's own event
sequences (counter.bench): the standard sequence at 10 ns a slot against
the reference model, and 2**4 + 3 hits at 500 MHz shifted out.  Its
netlist names the kit's cells only; their definitions come from the kit's
SPICE view under $PDK_ROOT at run time.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from tuned_tally.characterize.bench import _read_wrdata
from tuned_tally.counter import bench as CB
from tuned_tally.counter import kit
from tuned_tally.errors import TallyError

BITS = 4
STANDARD_PERIOD = 10e-9       # s, one slot of the standard sequence
RATE_PERIOD = 2e-9            # s, 500 MHz hits
# the counter's mean supply current over the standard sequence at tt: 11.6 uA
# measured (4 bits and the dummy, 10 ns slots); a wiring fault that leaves a
# node fighting draws far more, a dead counter far less
CURRENT_RANGE_A = (5e-6, 25e-6)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit_counter")
    jobs = {"standard": (CB.count_shift_sequence(BITS), STANDARD_PERIOD),
            "rate": (CB.rate_sequence(BITS), RATE_PERIOD)}

    def one(key):
        events, period = jobs[key]
        res = kit.run_kit_counter(BITS, d / key, "tt", events, period)
        res["events"] = events
        res["expected"] = CB.expected(BITS, events)
        return res

    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(jobs, ex.map(one, jobs)))


def _stream(res) -> list[int]:
    return [(res["states"][k] >> (BITS - 1)) & 1 for k in CB.shift_out_slots(BITS, res["events"])]


def test_standard_sequence_as_the_model(runs):
    r = runs["standard"]
    events, ref, states = r["events"], r["expected"], r["states"]
    assert len(states) == len(ref) == 38
    assert all(e is None or e == s for s, e in zip(states, ref))
    # the model knows every state once the clear (4 SCK pulses of zeros) is done
    known_from = CB._slot_index(events, 3)
    assert all(e is not None for e in ref[known_from:])
    count_event = events.index(("CK", CB.count_pulses(BITS)))
    assert CB.phase_behaviour(BITS, events, states, count_event) == "counts"
    assert CB.phase_behaviour(BITS, events, states, len(events) - 1) == "holds"
    # every value, the wrap, then 3
    first = CB._slot_index(events, count_event)
    assert states[first - 1:first + CB.count_pulses(BITS)] == (
        [0] + list(range(1, 16)) + [0, 1, 2, 3])
    assert _stream(r) == [0, 0, 1, 1]
    assert r["period_s"] == STANDARD_PERIOD and r["corner"] == "tt"


def test_counts_at_500_mhz(runs):
    r = runs["rate"]
    events = r["events"]
    cleared = CB._slot_index(events, events.index(("S", 0))) - 1
    assert r["states"][cleared] == 0
    assert CB.count_pulses(BITS) % 16 == 3
    assert _stream(r) == [0, 0, 1, 1]
    assert r["period_s"] == RATE_PERIOD


def test_data_file_and_supply_current(runs):
    r = runs["standard"]
    path = Path(r["data"])
    assert path.parent.name == "standard" and path.is_file()
    tr = _read_wrdata(path)
    assert sorted(tr) == sorted(r["vectors"])
    assert r["vectors"][-1] == "i(vkit)"
    t = tr["time"]
    assert t[-1] == pytest.approx(r["t_stop_s"], rel=1e-6)
    assert r["t_stop_s"] == pytest.approx(39 * STANDARD_PERIOD)
    # the ideal supply: the counter's VDD node sits at the corner's 1.2 V
    assert float(np.max(np.abs(tr["v(vdd_kit)"] - 1.2))) < 1e-6
    lo, hi = CURRENT_RANGE_A
    assert lo < r["supply_current_a"] < hi
    # the deck reaches the kit's cells through $PDK_ROOT at run time
    deck = (path.parent / "kit_counter.cir").read_text()
    assert kit.kit_include() in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck


def _cards(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]


def test_netlist_names_kit_cells_only():
    text = kit.kit_counter_spice(BITS)
    cards = _cards(text)
    assert cards[0] == [".subckt", "kit_counter4", "CK", "SCK", "S", "SI",
                        "Q0", "Q1", "Q2", "Q3", "QN3", "VDD", "VSS"]
    assert cards[-1] == [".ends", "kit_counter4"]
    body = cards[1:-1]
    # one mux and one flop per bit and for the dummy; nothing else
    assert len(body) == 2 * (BITS + 1)
    assert all(c[0][0] == "X" for c in body)
    assert sorted(c[-1] for c in body) == sorted([kit.FLOP, kit.MUX] * (BITS + 1))
    # no device, model, include or kit subckt of the kit's own text
    assert not re.search(r"sg13_lv|\.include|\.lib|\.model", text, re.I)
    assert len(re.findall(r"^\.subckt", text, re.I | re.M)) == 1
    # every card has its kit cell's port count, read from the kit's SPICE view
    found = kit.kit_ports()
    assert found == {kit.FLOP: kit.FLOP_PORTS, kit.MUX: kit.MUX_PORTS}
    assert all(len(c) - 2 == len(found[c[-1]]) for c in body)


def test_every_bit_loaded_alike():
    """Q and QN of every bit, the last one too (the dummy), drive the same pins."""
    body = _cards(kit.kit_counter_spice(BITS))[1:-1]
    loads: dict[str, list[str]] = {}
    for c in body:
        pins = kit.FLOP_PORTS if c[-1] == kit.FLOP else kit.MUX_PORTS
        for pin, net in zip(pins, c[1:-1]):
            loads.setdefault(net, []).append(f"{c[-1]}.{pin}")
    for i in range(BITS):
        assert sorted(loads[f"Q{i}"]) == sorted([f"{kit.FLOP}.Q", f"{kit.FLOP}.SCD"])
        assert sorted(loads[f"QN{i}"]) == sorted([f"{kit.FLOP}.D", f"{kit.FLOP}.Q_N",
                                                   f"{kit.MUX}.A0"])
    assert sorted(loads["CK"]) == [f"{kit.MUX}.A0"]
    assert sorted(loads["SI"]) == [f"{kit.FLOP}.SCD"]
    assert len(loads["SCK"]) == len(loads["S"]) // 2 == BITS + 1
    assert sorted(loads["VDD"]).count(f"{kit.FLOP}.RESET_B") == BITS + 1


def test_include_from_pdk_root(monkeypatch, tmp_path):
    fake = tmp_path / "pdk root"
    spice = fake / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    monkeypatch.setenv("PDK_ROOT", str(fake))
    with pytest.raises(TallyError) as e:
        kit.kit_include()
    assert (e.value.source, e.value.field) == ("environment", "PDK_ROOT")
    spice.parent.mkdir(parents=True)
    spice.write_text("* stand-in\n")
    assert kit.kit_include() == f'.include "{spice}"\n'
    plain = tmp_path / "pdk"
    (plain / spice.relative_to(fake)).parent.mkdir(parents=True)
    (plain / spice.relative_to(fake)).write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(plain))
    assert kit.kit_include() == f".include {plain / spice.relative_to(fake)}\n"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TallyError) as e:
        kit.kit_include()
    assert (e.value.source, e.value.field) == ("environment", "PDK_ROOT")


def test_bad_arguments(tmp_path):
    with pytest.raises(TallyError) as e:
        kit.kit_counter_spice(0)
    assert e.value.field == "bits"
    with pytest.raises(TallyError) as e:
        kit.run_kit_counter(BITS, tmp_path / "x", "slow", CB.rate_sequence(BITS), RATE_PERIOD)
    assert e.value.field == "corner"
    with pytest.raises(TallyError) as e:
        kit.run_kit_counter(BITS, tmp_path / "y", "tt", [("CK", 1)], 100e-12)
    assert e.value.field == "period"
    assert not (tmp_path / "x").exists()

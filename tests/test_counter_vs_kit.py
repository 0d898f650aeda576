"""The MCML column's supply current beside the kit counter's (tuned-tally
specification, sections 1 and 9.1), at 4 bits: the matrix `make counters`
ran (build/counters/compare, counter.supply.build_report) read back -- both
counters count and shift in every run, the kit's mean current follows the
hit rate and the MCML column's does not, the MCML column's current swings
less, the report regenerates byte for byte, a seed fixes the noise, and one
figure agrees with a plain reading of the raw wrdata file."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from tuned_tally.counter import bench as CB
from tuned_tally.counter import supply as S

BITS = 4
SUBCKT = "mcml_ripple4_x1"
PEX = (ROOT / "build" / "counters" / SUBCKT / "work" / "column" / "pex"
       / f"{SUBCKT}_pex.spice")
COMPARE = ROOT / "build" / "counters" / "compare"


@pytest.fixture(scope="module")
def matrix():
    """(results, the folder their waveform files are relative to)."""
    f = COMPARE / f"{S.REPORT}.json"
    if not f.exists():
        pytest.fail(f"{f} not built: run `make counters` first (make test does)")
    return json.loads(f.read_text()), COMPARE / "run"


def _run(results, counter, rate, supply):
    return results["runs"][S.run_key(counter, rate, supply)]


# ---- without ngspice ----------------------------------------------------------

def test_sequence_counts_hits_in_whole_msb_periods():
    for rate, k in ((100e6, 5), (500e6, 1)):
        ev = S.supply_sequence(BITS, 2, rate)
        assert S.slots_per_hit(rate) == k
        assert sum(v for sig, v in ev if sig == "CK") == 2 * 2 ** BITS + S.EXTRA_HITS == 35
        tm = S._timing(ev)
        # 7 slots of clear, k slots per hit, the settling slots before the shift-out
        assert tm["first_hit_slot"] == 7
        assert tm["shift_slot"] == 7 + 35 * k + S.settle_slots(BITS)
        assert tm["slots"] == tm["shift_slot"] + 1 + BITS
        ref = CB.expected(BITS, ev)
        assert ref[tm["first_hit_slot"] - 1] == 0 and ref[tm["shift_slot"] - 1] == 3
    with pytest.raises(Exception):
        S.supply_sequence(BITS, 0, 100e6)
    with pytest.raises(Exception):
        S.slots_per_hit(300e6)


def test_counting_check_catches_a_lost_hit_and_a_wrong_stream():
    ev = S.supply_sequence(BITS, 1, 100e6)
    ref = CB.expected(BITS, ev)
    good = [0 if x is None else x for x in ref]
    assert S.check_counting(BITS, ev, good, 100e6)["ok"]
    assert S.check_counting(BITS, ev, good, 100e6)["hit_states_read"] == 19
    tm = S._timing(ev)
    lost = list(good)
    j = tm["first_hit_slot"] + 5 * 9 + 4          # before the 11th hit: 10 -> 9
    lost[j] -= 1
    chk = S.check_counting(BITS, ev, lost, 100e6)
    assert not chk["ok"] and chk["wrong_slots"] == [j]
    out = CB.shift_out_slots(BITS, ev)
    wrong = list(good)
    wrong[out[2]] ^= 1 << (BITS - 1)               # the third bit shifted out
    chk = S.check_counting(BITS, ev, wrong, 100e6)
    assert not chk["ok"] and chk["stream"] == [0, 0, 0, 1]
    # at 500 MHz the hits are not read (2 ns < the ripple's settling time)
    ev5 = S.supply_sequence(BITS, 1, 500e6)
    ref5 = [0 if x is None else x for x in CB.expected(BITS, ev5)]
    assert S.check_counting(BITS, ev5, ref5, 500e6)["hit_states_read"] == 0


def test_noise_is_trnoise_shaped_and_fixed_by_its_seed():
    x = S.noise_samples(1, 1e-5)                   # 100001 samples + 2
    assert len(x) == 100002 and x[0] == 0.0
    assert abs(float(np.std(x[1:])) - 20e-3) < 0.02 * 20e-3
    assert abs(float(np.mean(x[1:]))) < 0.5e-3
    assert np.array_equal(x, S.noise_samples(1, 1e-5))
    assert not np.array_equal(x[1:100], S.noise_samples(2, 1e-5)[1:100])
    # the same samples on both counters' pins: kit = VDD + noise, MCML = noise in
    # series with the ideal VDD
    kit = S.kit_supply("noise1", 1.2, 1e-9)
    mcml = S.mcml_supply("noise1", 1.2, 1e-9)
    def pts(text):
        body = text[text.index("PWL(") + 4:text.rindex(")")].replace("+", " ").split()
        return np.array(body, float).reshape(-1, 2)
    pk, pm = pts(kit), pts(mcml)
    assert np.allclose(pk[:, 0], np.arange(len(pk)) * 100e-12)
    assert np.allclose(pk[:, 1] - 1.2, pm[:, 1], rtol=0, atol=1e-12)
    assert S.mcml_supply("ideal", 1.2, 1e-9) is None and S.kit_supply("ideal", 1.2, 1e-9) is None
    pkg = S.kit_supply("package", 1.2, 1e-9)
    assert "Lbond vdd_bond vdd_pwr 2e-09" in pkg and "Cdec vdd_pwr 0 1e-11" in pkg
    assert "Rbond vdd_ext vdd_bond 0.5" in pkg


# ---- the matrix (ngspice) -------------------------------------------------------

def test_both_counters_count_and_shift_in_every_run(matrix):
    res, _ = matrix
    assert len(res["runs"]) == 2 * len(S.RATES_HZ) * len(S.SUPPLIES) + len(S.SEEDS) == 18
    for key, r in res["runs"].items():
        chk = r["check"]
        periods = S.MSB_PERIODS[r["rate_hz"]]
        assert chk["ok"], key
        assert chk["cleared"] == 0 and chk["count"] == 3, key
        assert chk["stream"] == [0, 0, 1, 1], key
        hits = periods * 2 ** BITS + S.EXTRA_HITS
        assert chk["hit_states_read"] == (hits if r["rate_hz"] == 100e6 else 0), key
        assert r["window_hits"] == periods * 2 ** BITS and r["hits"] == hits, key
        # the MSB rises and falls once per MSB period
        assert [d for _, d in r["msb_edges"]] == [1, -1] * periods, key


def test_kit_current_follows_the_hit_rate_mcml_does_not(matrix):
    res, _ = matrix
    dep = res["summary"]["rate_dependence"]
    kit_lo = _run(res, "kit", 100e6, "ideal")["i_mean_a"]
    kit_hi = _run(res, "kit", 500e6, "ideal")["i_mean_a"]
    m_lo = _run(res, "mcml", 100e6, "ideal")["i_mean_a"]
    m_hi = _run(res, "mcml", 500e6, "ideal")["i_mean_a"]
    assert dep["kit"]["high_over_low"] == pytest.approx(kit_hi / kit_lo)
    # five times the hits, the kit's current well above three times its 100 MHz current
    assert kit_hi > 3 * kit_lo
    assert abs(m_hi / m_lo - 1) < 0.03
    # the kit's energy per count is nearly the same at both rates: its current is its hits
    e_lo = _run(res, "kit", 100e6, "ideal")["energy_per_count_j"]
    e_hi = _run(res, "kit", 500e6, "ideal")["energy_per_count_j"]
    assert abs(e_hi / e_lo - 1) < 0.2
    # the MCML column's energy per count is its flat power over one hit period
    for rate in S.RATES_HZ:
        r = _run(res, "mcml", rate, "ideal")
        assert r["energy_per_count_j"] == pytest.approx(r["power_w"] / rate, rel=1e-9)
        assert r["power_w"] == pytest.approx(r["idle_power_w"], rel=0.03)


def test_mcml_current_swings_less_than_the_kits(matrix):
    res, _ = matrix
    for rate in S.RATES_HZ:
        for supply in ("ideal", "package"):
            m = _run(res, "mcml", rate, supply)
            k = _run(res, "kit", rate, supply)
            assert m["i_pp_a"] < k["i_pp_a"], (rate, supply)
            assert m["i_ac_rms_a"] / m["i_mean_a"] < 0.1 < k["i_ac_rms_a"] / k["i_mean_a"]
            assert res["summary"]["table"][f"{S.rate_label(rate)}/{supply}"]["i_pp_a"]["ratio"] \
                == pytest.approx(m["i_pp_a"] / k["i_pp_a"])
        # behind the package the kit's spikes move the on-chip node more
        assert (_run(res, "mcml", rate, "package")["v_pp_v"]
                < _run(res, "kit", rate, "package")["v_pp_v"])
        # an ideal supply does not move
        assert _run(res, "kit", rate, "ideal")["v_pp_v"] == 0.0


def test_mcml_timing_under_noise_follows_its_load_bias(matrix):
    """With RFP held against ground, VDD noise moves the MCML column's MSB
    edges; with RFP following the column's VDD pin they move far less."""
    res, _ = matrix
    jit = res["summary"]["jitter"]
    plain, decoupled = jit["mcml/500MHz"]["edge"], jit[f"mcml{S.RFP_VDD}/500MHz"]["edge"]
    assert plain["n"] == decoupled["n"] == 2 * S.MSB_PERIODS[500e6] * len(S.SEEDS)
    assert decoupled["std_s"] < plain["std_s"] / 2
    # without noise no edge moves: the ideal run against itself
    ideal = _run(res, "mcml", 500e6, "ideal")["msb_edges"]
    assert len(ideal) == 2 * S.MSB_PERIODS[500e6]
    # an MSB half period is 8 hits: every edge at least 7 hit periods after the last
    assert all(b[0] - a[0] > 7 / 500e6 for a, b in zip(ideal, ideal[1:]))


def _plain_pp(path: Path, column: str, t_a: float, t_b: float) -> float:
    """Peak-to-peak of one column of an ngspice wrdata file over [t_a, t_b]:
    a reader of its own (header line of names, then rows of numbers)."""
    with open(path) as f:
        names = f.readline().split()
        k = names.index(column)
        lo, hi = math.inf, -math.inf
        for line in f:
            row = line.split()
            if not row:
                continue
            t = float(row[0])
            if t_a <= t <= t_b:
                v = float(row[k])
                lo, hi = min(lo, v), max(hi, v)
    return hi - lo


def test_current_peak_to_peak_from_the_raw_file(matrix):
    res, _ = matrix
    for counter, column in (("kit", "i(vkit)"), ("mcml", "i(vcol)")):
        r = _run(res, counter, 100e6, "ideal")
        pp = _plain_pp(matrix[1] / r["wave_file"], column, *r["window_s"])
        assert pp > 0
        assert abs(r["i_pp_a"] / pp - 1) < 0.01, counter


def test_one_seed_twice_gives_identical_numbers(matrix, tmp_path):
    """The kit counter's noise run again with seed 1 (the cheaper counter; the
    MCML column gets the same samples): the same waveform, the same figures."""
    res, runs = matrix
    first = _run(res, "kit", 500e6, "noise1")
    again = S.run_one("kit", BITS, 500e6, "noise1", tmp_path / "again",
                      S.MSB_PERIODS[500e6], (str(PEX), SUBCKT))
    assert Path(again["wave_file"]).read_bytes() == (runs / first["wave_file"]).read_bytes()
    for k in ("i_mean_a", "i_ac_rms_a", "i_pp_a", "didt_max_a_per_s", "v_pp_v",
              "energy_per_count_j"):
        assert again[k] == first[k], k
    assert [list(e) for e in again["msb_edges"]] == [list(e) for e in first["msb_edges"]]
    # the other seed is another waveform
    other = _run(res, "kit", 500e6, "noise2")
    assert other["v_pp_v"] != first["v_pp_v"]


def test_report_regenerates_byte_for_byte(matrix, tmp_path):
    res, _ = matrix
    # the built report from the saved results, and once more from them
    built = [COMPARE / f"{S.REPORT}.md", COMPARE / f"{S.REPORT}.png"]
    a = S.write_report(res, tmp_path / "a" / "counter-vs-kit.md",
                       tmp_path / "a" / "counter-vs-kit.png")
    for x, y in zip(a, built):
        assert x.read_bytes() == y.read_bytes(), x.name
    back = json.loads(json.dumps(res))
    b = S.write_report(back, tmp_path / "b" / "counter-vs-kit.md",
                       tmp_path / "b" / "counter-vs-kit.png")
    for x, y in zip(a, b):
        assert x.read_bytes() == y.read_bytes(), x.name
    md = a[0].read_text()
    png = a[1].read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and b"tEXt" not in png and b"iTXt" not in png
    assert "![supply currents](counter-vs-kit.png)" in md
    assert "seeds 1, 2" in md
    # every run's check and the ratios are in the tables
    ratio = res["summary"]["table"]["100MHz/ideal"]["i_pp_a"]["ratio"]
    assert "| 100MHz ideal | " in md and f"{ratio:.3g}" in md

"""The MCML column's supply beside the kit counter's (tuned-tally
specification, sections 1 and 9.1): a static CMOS counter draws its current
in spikes when hits arrive, an MCML counter a nearly constant current.

One bench for both counters: the extracted MCML column through
counter.bench.run_column (differential inputs), the counter of kit cells
through counter.kit.run_kit_counter (CMOS inputs), the same event sequence
on the same slot timing (counter.bench._slots / _edges), at tt:

- slots of SLOT_S: clear (S = 1, SI = 0, `bits` SCK pulses, S = 0 inside
  one more SCK pulse), then periodic hits, one CK pulse every
  slots_per_hit(rate) slots: a whole number of MSB periods (2**bits hits
  each, MSB_PERIODS per rate) and EXTRA_HITS more, idle slots for the
  ripple to settle, and the count shifted out (S = 1, `bits` SCK pulses);
- every run is checked against the reference model (counter.bench.expected):
  the cleared state, the state after the settling slots, the bits shifted
  out at Q and, where hits are at least settle_s(bits) apart, the state
  before every next hit.  A run that does not count and shift correctly is
  an error (TallyError), never a figure;
- three supplies on the counter's VDD pin, the rest of each bench (bias,
  the MCML clock buffer, the input sources) on an ideal supply: "ideal";
  "noise" (the waveform of ngspice's trnoise(NOISE_RMS_V NOISE_STEP_S): a
  Gaussian sample every NOISE_STEP_S, linear between samples, written as a
  PWL from numpy's PCG64 seeded with each of SEEDS, so a seed fixes the
  deck: ngspice 45's own trnoise draws from a generator seeded at start-up
  from its process id, which neither `set rndseed` (.spiceinit or
  .control), `setseed` nor `.options seed` reseeds); "package": VDD through
  a bond wire (BOND_L_H, BOND_R_OHM) onto an on-chip decoupling capacitor
  (DECAP_F), the counter on the on-chip node.  Both counters get the same
  noise samples for a seed.

Figures of every run, over the window of the whole MSB periods of hits (from
the first hit's slot start, MSB_PERIODS x 2**bits hit periods long), from
the wrdata file of the counter's supply current (the 0 V source in series
with its VDD pin) and its VDD pin's voltage: mean current, AC rms, peak-to-
peak, the largest |di/dt| on a DIDT_GRID_S grid (linear resampling), the
pin's peak-to-peak (the on-chip bounce behind the package), energy per
count (the integral of v * i over the window, divided by the window's hits;
nothing subtracted), MSB edge-time error and MSB period jitter under noise
(each edge and each period against the same one of the ideal-supply run,
both seeds pooled), and the power at POWER_RATE_HZ (MCML: its idle power,
the current being flat; kit: idle power + energy per count x rate).  Units
in the results: SI.

compare() runs the matrix, write_report() writes the report and its figure
from compare()'s results alone; `python -m tuned_tally.counter.supply
NETLIST SUBCKT OUT_DIR` (build_report) does both into OUT_DIR
(counter-vs-kit.md, .png and the results as .json), cached by the netlist,
the package sources and the tools.
"""
from __future__ import annotations

import math
import os
import resource
from pathlib import Path

import numpy as np

from ..characterize.bench import _crossings, _read_wrdata, run_corners
from ..characterize.slots import slot_count
from ..errors import TallyError
from ..spec.counter_spec import CounterSpec
from . import bench as CB
from . import kit as K
from .files import write_atomic

CORNER = "tt"
RATES_HZ = (100e6, 500e6)
# every run on slots of SLOT_S (the benches' clock period: a CK pulse rises at
# a slot's start and falls half way): hits back to back at 500 MHz, one every
# 5 slots at 100 MHz, so a hit is the same 1 ns pulse at both rates and the
# clear and shift-out take the same time
SLOT_S = 2e-9
# whole MSB periods of hits per rate (2**bits hits each): the run lengths, set
# by count to keep the matrix near 6 minutes of ngspice CPU (the report
# states them)
MSB_PERIODS = {100e6: 1, 500e6: 2}
EXTRA_HITS = 3               # hits after the window: the count shifted out is 3
# idle time per bit after the hits before the shift-out: two CK->Q (the
# column bench's CK->Q at ss with margin), as counter.bench.rate_sequence
SETTLE_PER_BIT_S = CB.RATE_SETTLE_PERIODS * CB.PERIOD_STAGE_S
NOISE_RMS_V = 20e-3
NOISE_STEP_S = 100e-12
SEEDS = (1, 2)
BOND_L_H = 2e-9
BOND_R_OHM = 0.5
DECAP_F = 10e-12
DIDT_GRID_S = 10e-12
POWER_RATE_HZ = 1e6
COUNTERS = ("mcml", "kit")
COUNTER_NAMES = {"mcml": "MCML column", "kit": "kit counter"}
SUPPLIES = ("ideal",) + tuple(f"noise{s}" for s in SEEDS) + ("package",)
# The column bench holds RFP (the loads' gate bias) against ground: its
# replica sits on the ideal supply, an RC to ground holds it.  Noise on the
# column's VDD is then noise on every load's source-gate voltage, which sets
# the swing and so the delay.  These runs (MCML only, at the highest rate,
# MSB timing only) add RFP_VDD_C from RFP to the column's VDD pin, so that
# RFP follows the pin: the column with its load bias decoupled to its own
# VDD.  Its current passes the sense source: their current figures are not
# the column's and are not reported.
RFP_VDD = "-rfpvdd"
RFP_VDD_C = 100e-12
RFP_VDD_SUPPLIES = tuple(f"noise{s}{RFP_VDD}" for s in SEEDS)
PLOT_SIZE_IN = (6.4, 3.0)
PLOT_DPI = 100
ROOT = Path(__file__).resolve().parents[2]


def rate_label(rate_hz: float) -> str:
    return f"{rate_hz / 1e6:g}MHz"


def run_key(counter: str, rate_hz: float, supply: str) -> str:
    return f"{counter}/{rate_label(rate_hz)}/{supply}"


# ----------------------------------------------------------------------------
# stimulus
# ----------------------------------------------------------------------------

def window_hits(bits: int, msb_periods: int) -> int:
    """Hits inside the measured window: whole MSB periods."""
    return msb_periods * 2 ** bits


def slots_per_hit(rate_hz: float) -> int:
    """Slots of SLOT_S from one hit to the next (a whole number)."""
    k = 1.0 / (rate_hz * SLOT_S)
    if abs(k - round(k)) > 1e-9 or round(k) < 1:
        raise TallyError("supply bench", "rate", f"{rate_hz:g} Hz is no whole number of "
                         f"{SLOT_S:g} s slots per hit")
    return int(round(k))


def settle_s(bits: int) -> float:
    """The ripple's settling time: SETTLE_PER_BIT_S per bit."""
    return bits * SETTLE_PER_BIT_S


def settle_slots(bits: int) -> int:
    return max(1, math.ceil(round(settle_s(bits) / SLOT_S, 9)))


def supply_sequence(bits: int, msb_periods: int, rate_hz: float) -> list[tuple[str, int]]:
    """On slots of SLOT_S: clear (as counter.bench.rate_sequence), then
    window_hits + EXTRA_HITS hits, one CK pulse every slots_per_hit slots
    (idle slots between), settle_slots idle slots, the count shifted out."""
    if isinstance(msb_periods, bool) or not isinstance(msb_periods, int) or msb_periods < 1:
        raise TallyError("supply bench", "msb_periods", f"{msb_periods!r} (a whole number >= 1)")
    n = window_hits(bits, msb_periods) + EXTRA_HITS
    k = slots_per_hit(rate_hz)
    train = [("CK", n)] if k == 1 else [("CK", 1), ("IDLE", k - 1)] * n
    return ([("S", 1), ("SI", 0), ("SCK", bits), ("S", 0)] + train
            + [("IDLE", settle_slots(bits)), ("S", 1), ("SCK", bits)])


def _timing(events) -> dict:
    """Slot indices and times of a supply_sequence as both benches lay them
    (slot k starts at (k + 1) * SLOT_S: the first slot is idle)."""
    slots = CB._slots(events)
    hit_event = next(k for k, (s, _) in enumerate(events) if s == "CK")
    shift_event = max(k for k, e in enumerate(events) if tuple(e) == ("S", 1))
    return {"slots": len(slots), "t0_s": SLOT_S, "t_stop_s": SLOT_S * (1 + len(slots)),
            "first_hit_slot": CB._slot_index(events, hit_event),
            "shift_slot": CB._slot_index(events, shift_event)}


# ----------------------------------------------------------------------------
# supplies
# ----------------------------------------------------------------------------

def noise_samples(seed: int, t_stop: float) -> np.ndarray:
    """Samples every NOISE_STEP_S from 0 to past t_stop: Gaussian, NOISE_RMS_V
    rms, from numpy's PCG64 seeded with `seed`, to 0.1 uV; the sample at 0
    is 0 (the operating point on the nominal supply, as trnoise gives it)."""
    n = int(math.ceil(round(t_stop / NOISE_STEP_S, 6))) + 2
    x = np.random.Generator(np.random.PCG64(int(seed))).standard_normal(n) * NOISE_RMS_V
    x[0] = 0.0
    # to 0.1 uV: both counters' sources then write the same samples exactly
    return np.round(x, 7)


def _pwl(values: np.ndarray, offset: float) -> str:
    pts = [f"{k * NOISE_STEP_S:.6g} {round(offset + v, 7):.9g}" for k, v in enumerate(values)]
    rows = [" ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
    return "PWL(\n" + "\n".join(f"+ {r}" for r in rows) + ")"


def _package(src: str, chip: str) -> str:
    return (f"Rbond {src} vdd_bond {BOND_R_OHM:g}\n"
            f"Lbond vdd_bond {chip} {BOND_L_H:g}\n"
            f"Cdec {chip} 0 {DECAP_F:g}\n")


def _seed(supply: str) -> int | None:
    if not supply.startswith("noise"):
        return None
    return int(supply[len("noise"):].removesuffix(RFP_VDD))


def mcml_supply(supply: str, vdd: float, t_stop: float) -> str | None:
    """vdd_source of run_column (replacing `Vcol vdd vdd_col 0`): the column's
    pin COLUMN_VDD behind the sense source COLUMN_SENSE."""
    sense, pin = CB.COLUMN_SENSE, CB.COLUMN_VDD
    if supply == "ideal":
        return None
    if supply == "package":
        return _package("vdd", "vdd_chip") + f"{sense.capitalize()} vdd_chip {pin} 0\n"
    seed = _seed(supply)
    if seed is None:
        raise TallyError("supply bench", "supply", f"unknown supply {supply!r}")
    # the noise in series with the bench's ideal vdd: the pin sees vdd + noise
    text = f"{sense.capitalize()} vdd {pin} {_pwl(noise_samples(seed, t_stop), 0.0)}\n"
    if supply.endswith(RFP_VDD):
        text += f"Crfpvdd rfp {pin} {RFP_VDD_C:g}\n"
    return text


def kit_supply(supply: str, vdd: float, t_stop: float) -> str | None:
    """vdd_source of run_kit_counter: cards driving K.SUPPLY_NODE."""
    node = K.SUPPLY_NODE
    if supply == "ideal":
        return None
    if supply == "package":
        return f"Vsupply vdd_ext 0 {vdd:g}\n" + _package("vdd_ext", node)
    seed = _seed(supply)
    if seed is None or supply.endswith(RFP_VDD):
        raise TallyError("supply bench", "supply", f"unknown supply {supply!r} (kit counter)")
    return f"Vsupply {node} 0 {_pwl(noise_samples(seed, t_stop), vdd)}\n"


# ----------------------------------------------------------------------------
# one run
# ----------------------------------------------------------------------------

def _mcml_spec(subckt: str, bits: int) -> CounterSpec:
    return CounterSpec(name=subckt, bits=bits, kind="ripple", mode="count_shift", drive=1,
                       bias="pins", spread_bound=())


def read_supply(counter: str, res: dict) -> dict:
    """{"time", "i", "v", "msb"} of a run: the counter's supply current (into
    its VDD pin), the pin's voltage and the MSB's signal (MCML: Q - QN, kit:
    Q of the last bit) with its decision level "msb_level"."""
    if counter == "mcml":
        sup = _read_wrdata(Path(res["supply_file"]))
        col = _read_wrdata(Path(res["supply_file"]).with_name("column.txt"))
        if len(col["time"]) != len(sup["time"]) or np.any(col["time"] != sup["time"]):
            raise TallyError(res["supply_file"], "time", "not the column's time points")
        return {"time": sup["time"], "i": sup[f"i({CB.COLUMN_SENSE})"],
                "v": sup[f"v({CB.COLUMN_VDD})"], "msb": col["v(q)"] - col["v(qn)"],
                "msb_level": 0.0}
    tr = _read_wrdata(Path(res["data"]))
    n = res["bits"]
    return {"time": tr["time"], "i": tr[f"i({K.METER})"], "v": tr[f"v({K.COUNTER_VDD})"],
            "msb": tr[f"v(q{n - 1})"], "msb_level": res["vdd_v"] / 2}


def check_counting(bits: int, events, states: list, rate_hz: float) -> dict:
    """The run's states (one per slot) against counter.bench.expected:
    cleared before the hits, the count after the settling slots, the bits
    shifted out (MSB first) and, where the time from one hit to the next is
    at least settle_s(bits), the state before every next hit (the last slot
    of each hit).  "ok" False when any differs."""
    ref = CB.expected(bits, events)
    tm = _timing(events)
    first, k = tm["first_hit_slot"], slots_per_hit(rate_hz)
    n_hits = sum(v for sig, v in events if sig == "CK")
    settled = tm["shift_slot"] - 1
    out = CB.shift_out_slots(bits, events)
    value = ref[out[0]]
    stream_ref = [(value >> (bits - 1 - j)) & 1 for j in range(bits)]
    stream = [(states[j] >> (bits - 1)) & 1 for j in out]
    hits_read = k * SLOT_S >= settle_s(bits)
    during = [first + j * k + k - 1 for j in range(n_hits)] if hits_read else []
    bad = [j for j in [first - 1, settled, *during] if states[j] != ref[j]]
    ok = (len(states) == len(ref) and not bad and stream == stream_ref
          and ref[first - 1] == 0 and ref[settled] == value)
    return {"ok": ok, "cleared": states[first - 1], "count": states[settled],
            "count_expected": value, "stream": stream, "stream_expected": stream_ref,
            "hit_states_read": len(during), "wrong_slots": bad}


def figures(w: dict, t_a: float, t_b: float, hits: int) -> dict:
    """Supply figures of one run over [t_a, t_b] (the window of hits)."""
    t, i, v = w["time"], w["i"], w["v"]
    sign = 1.0 if np.trapezoid(i, t) >= 0 else -1.0      # current into the pin
    i = sign * i
    grid = t_a + DIDT_GRID_S * np.arange(int(round((t_b - t_a) / DIDT_GRID_S)) + 1)
    ig = np.interp(grid, t, i)
    vg = np.interp(grid, t, v)
    sel = (t >= t_a) & (t <= t_b)
    # the window's samples with its end points (interpolated) for integrals and extremes
    tw = np.concatenate(([t_a], t[sel], [t_b]))
    iw = np.concatenate(([ig[0]], i[sel], [ig[-1]]))
    vw = np.concatenate(([vg[0]], v[sel], [vg[-1]]))
    dur = t_b - t_a
    mean = float(np.trapezoid(iw, tw) / dur)
    rms = float(math.sqrt(max(0.0, np.trapezoid((iw - mean) ** 2, tw) / dur)))
    energy = float(np.trapezoid(iw * vw, tw))
    return {"i_mean_a": mean, "i_ac_rms_a": rms,
            "i_pp_a": float(iw.max() - iw.min()),
            "i_min_a": float(iw.min()), "i_max_a": float(iw.max()),
            "didt_max_a_per_s": float(np.max(np.abs(np.diff(ig))) / DIDT_GRID_S),
            "v_pp_v": float(vw.max() - vw.min()),
            "v_min_v": float(vw.min()), "v_max_v": float(vw.max()),
            "energy_j": energy, "energy_per_count_j": energy / hits,
            "power_w": energy / dur}


def idle_power(w: dict, t0: float) -> float:
    """Mean v * i over the second half of the first (idle) slot [t0/2, t0]."""
    t = w["time"]
    sign = 1.0 if np.trapezoid(w["i"], t) >= 0 else -1.0
    sel = (t >= t0 / 2) & (t <= t0)
    p = sign * w["i"][sel] * w["v"][sel]
    return float(np.trapezoid(p, t[sel]) / (t[sel][-1] - t[sel][0]))


def msb_edges(w: dict, t_a: float, t_b: float) -> list[tuple[float, int]]:
    """[(time, +1 rise / -1 fall)] of the MSB's crossings of its level in [t_a, t_b)."""
    t, y, lvl = w["time"], w["msb"], w["msb_level"]
    out = [(x, +1) for x in _crossings(t, y, lvl, +1) if t_a <= x < t_b]
    out += [(x, -1) for x in _crossings(t, y, lvl, -1) if t_a <= x < t_b]
    return sorted(out)


def run_one(counter: str, bits: int, rate_hz: float, supply: str, run_dir: Path,
            msb_periods: int, mcml: tuple) -> dict:
    """One counter, one hit rate, one supply, in its own folder: the counting
    check, the figures and the MSB's edges."""
    period = SLOT_S
    events = supply_sequence(bits, msb_periods, rate_hz)
    tm = _timing(events)
    vdd = CB.CORNERS[CORNER].vdd
    if counter == "mcml":
        netlist, subckt = mcml
        res = CB.run_column(_mcml_spec(subckt, bits), netlist, subckt, run_dir, CORNER, events,
                            period, vdd_source=mcml_supply(supply, vdd, tm["t_stop_s"]))
        wave_file = res["supply_file"]
    else:
        res = K.run_kit_counter(bits, run_dir, CORNER, events, period,
                                vdd_source=kit_supply(supply, vdd, tm["t_stop_s"]))
        wave_file = res["data"]
    if abs(res["t_stop_s"] - tm["t_stop_s"]) > 1e-15 or len(res["states"]) != tm["slots"]:
        raise TallyError(str(run_dir), "(bench)", "slots differ from the supply bench's")
    chk = check_counting(bits, events, res["states"], rate_hz)
    if not chk["ok"]:
        raise TallyError(str(run_dir), "(counting)",
                         f"{COUNTER_NAMES[counter]} at {rate_label(rate_hz)}, supply {supply}: "
                         f"cleared {chk['cleared']}, count {chk['count']} (expected "
                         f"{chk['count_expected']}), shifted out {chk['stream']} (expected "
                         f"{chk['stream_expected']}), wrong slots {chk['wrong_slots'][:5]}")
    w = read_supply(counter, res)
    hits = window_hits(bits, msb_periods)
    t_a = tm["t0_s"] + tm["first_hit_slot"] * period
    t_b = t_a + hits / rate_hz
    out = {"counter": counter, "rate_hz": rate_hz, "supply": supply, "seed": _seed(supply),
           "slot_s": period, "msb_periods": msb_periods, "window_hits": hits,
           "hits": hits + EXTRA_HITS, "slots": tm["slots"], "t_stop_s": tm["t_stop_s"],
           "window_s": [t_a, t_b], "time_points": res["time_points"],
           "check": chk, "wave_file": str(wave_file),
           **figures(w, t_a, t_b, hits),
           "idle_power_w": idle_power(w, tm["t0_s"]),
           # MSB edges of the window's hits (the last one lands after t_b; the
           # extra hits leave the MSB alone, the shift-out moves it again)
           "msb_edges": [[x, d] for x, d in
                         msb_edges(w, t_a, tm["t0_s"] + tm["shift_slot"] * period)]}
    if len(out["msb_edges"]) != 2 * msb_periods:
        raise TallyError(str(run_dir), "(MSB)", f"{len(out['msb_edges'])} MSB edges in the "
                         f"window, {2 * msb_periods} expected")
    return out


def plot_trace(w: dict, t_a: float, rate_hz: float, bits: int) -> dict:
    """The supply current over the window's first MSB period on the
    DIDT_GRID_S grid (times from the window's start), for the figure."""
    t1 = t_a + 2 ** bits / rate_hz
    grid = t_a + DIDT_GRID_S * np.arange(int(round((t1 - t_a) / DIDT_GRID_S)) + 1)
    t = w["time"]
    sign = 1.0 if np.trapezoid(w["i"], t) >= 0 else -1.0
    i = np.interp(grid, t, sign * w["i"])
    return {"t_s": [float(f"{x:.6g}") for x in grid - t_a],
            "i_a": [float(f"{x:.6g}") for x in i]}


# ----------------------------------------------------------------------------
# the matrix
# ----------------------------------------------------------------------------

def _stats(x: list[float]) -> dict:
    if not x:
        return {"n": 0, "std_s": math.nan, "pp_s": math.nan}
    a = np.asarray(x)
    return {"n": len(x), "std_s": float(a.std(ddof=1)) if len(x) > 1 else math.nan,
            "pp_s": float(a.max() - a.min())}


def jitter(runs: dict, counter: str, rate_hz: float, variant: str = "") -> dict:
    """MSB timing under noise against the ideal supply, both seeds pooled:
    each edge's time error (noise run - ideal run) and each period's error
    (a period: from one edge to the next of the same direction)."""
    ideal = runs[run_key(counter, rate_hz, "ideal")]["msb_edges"]
    tie, per = [], []
    for s in SEEDS:
        noisy = runs[run_key(counter, rate_hz, f"noise{s}{variant}")]["msb_edges"]
        if [d for _, d in noisy] != [d for _, d in ideal]:
            raise TallyError("supply bench", "MSB", f"{counter} {rate_label(rate_hz)} seed {s}: "
                             "edges differ from the ideal run's")
        tie += [a[0] - b[0] for a, b in zip(noisy, ideal)]
        for k in range(len(ideal) - 2):
            per.append((noisy[k + 2][0] - noisy[k][0]) - (ideal[k + 2][0] - ideal[k][0]))
    ideal_periods = [ideal[k + 2][0] - ideal[k][0] for k in range(len(ideal) - 2)]
    return {"edge": _stats(tie), "period": _stats(per),
            "ideal_period_mean_s": float(np.mean(ideal_periods)) if ideal_periods else math.nan}


def _ratio(a: float, b: float) -> float:
    return a / b if b else math.nan


def summarize(runs: dict, bits: int) -> dict:
    """Per rate and supply, each figure of both counters and MCML / kit; the
    jitter; the power at POWER_RATE_HZ."""
    figs = ("i_mean_a", "i_ac_rms_a", "i_pp_a", "didt_max_a_per_s", "v_pp_v",
            "energy_per_count_j", "power_w")
    table = {}
    for r in RATES_HZ:
        for s in SUPPLIES:
            m, k = runs[run_key("mcml", r, s)], runs[run_key("kit", r, s)]
            table[f"{rate_label(r)}/{s}"] = {
                f: {"mcml": m[f], "kit": k[f], "ratio": _ratio(m[f], k[f])} for f in figs}
    jit = {f"{c}/{rate_label(r)}": jitter(runs, c, r) for c in COUNTERS for r in RATES_HZ}
    top = RATES_HZ[-1]
    if all(run_key("mcml", top, s) in runs for s in RFP_VDD_SUPPLIES):
        jit[f"mcml{RFP_VDD}/{rate_label(top)}"] = jitter(runs, "mcml", top, RFP_VDD)
    slow = RATES_HZ[0]
    m_idle = runs[run_key("mcml", slow, "ideal")]["idle_power_w"]
    k_idle = runs[run_key("kit", slow, "ideal")]["idle_power_w"]
    k_e = runs[run_key("kit", slow, "ideal")]["energy_per_count_j"]
    k_p = k_idle + k_e * POWER_RATE_HZ
    power = {"rate_hz": POWER_RATE_HZ, "from_rate_hz": slow,
             "mcml_w": m_idle, "kit_idle_w": k_idle, "kit_energy_per_count_j": k_e,
             "kit_w": k_p, "ratio": _ratio(m_idle, k_p),
             # the kit's energy per count holds its idle power over one hit
             # period: counted twice in kit_w, this share of it
             "kit_idle_twice_share": (k_idle / slow * POWER_RATE_HZ / k_p) if k_p else math.nan}
    follows = {}
    for c in COUNTERS:
        lo = runs[run_key(c, RATES_HZ[0], "ideal")]["i_mean_a"]
        hi = runs[run_key(c, RATES_HZ[-1], "ideal")]["i_mean_a"]
        follows[c] = {"low_a": lo, "high_a": hi, "high_over_low": _ratio(hi, lo)}
    return {"table": table, "jitter": jit, "power": power, "rate_dependence": follows}


def compare(mcml_netlist, subckt: str, run_dir, bits: int = 4, *,
            msb_periods: dict | None = None, jobs: int | None = None) -> dict:
    """The matrix at tt: both counters x RATES_HZ x SUPPLIES, each run in its
    own folder run_dir/<counter>/<rate>/<supply>, in threads (at most `jobs`,
    default the machine's cores; every ngspice through characterize.slots).
    msb_periods: {rate: whole MSB periods} instead of MSB_PERIODS (shorter
    runs).  Returns the runs, the summary and the plot's traces; the
    ngspice CPU time of the matrix ("ngspice_cpu_s", all children's)."""
    mp = dict(MSB_PERIODS if msb_periods is None else msb_periods)
    if set(mp) != set(RATES_HZ):
        raise TallyError("supply bench", "msb_periods", f"rates {sorted(mp)} (need {RATES_HZ})")
    netlist = Path(mcml_netlist)
    if not netlist.is_file():
        raise TallyError(str(netlist), "(netlist)", "not found")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    K.check_kit_ports()
    keys = [(c, r, s) for r in RATES_HZ for s in SUPPLIES for c in COUNTERS]
    keys += [("mcml", RATES_HZ[-1], s) for s in RFP_VDD_SUPPLIES]
    order = SUPPLIES + RFP_VDD_SUPPLIES
    # the longest runs first (simulated time x points per time)
    keys.sort(key=lambda k: -_timing(supply_sequence(bits, mp[k[1]], k[1]))["t_stop_s"]
              * (1.5 if k[2].startswith("noise") else 1.0))

    def one(key):
        c, r, s = key
        return run_one(c, bits, r, s, run_dir / c / rate_label(r) / s, mp[r],
                       (str(netlist), subckt))

    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = run_corners(one, keys, jobs if jobs is not None else slot_count())
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = {run_key(*k): done[k] for k in sorted(done, key=lambda k: (RATES_HZ.index(k[1]),
                                                                      order.index(k[2]),
                                                                      COUNTERS.index(k[0])))}
    slow = RATES_HZ[0]
    traces = {}
    for c in COUNTERS:
        r = runs[run_key(c, slow, "ideal")]
        res = {"supply_file": r["wave_file"], "data": r["wave_file"], "bits": bits,
               "vdd_v": CB.CORNERS[CORNER].vdd}
        traces[c] = plot_trace(read_supply(c, res), r["window_s"][0], slow, bits)
    # waveform files relative to run_dir: the results stay valid where the
    # runs are moved to (build_report keeps them as OUT/run)
    for r in runs.values():
        r["wave_file"] = Path(r["wave_file"]).relative_to(run_dir).as_posix()
    return {
        "bits": bits, "corner": CORNER, "vdd_v": CB.CORNERS[CORNER].vdd,
        "mcml": {"netlist": str(netlist), "subckt": subckt},
        "kit": {"subckt": K.subckt_name(bits), "cells": [K.FLOP, K.MUX]},
        "rates_hz": list(RATES_HZ), "msb_periods": {rate_label(r): mp[r] for r in RATES_HZ},
        "extra_hits": EXTRA_HITS, "supplies": list(SUPPLIES), "seeds": list(SEEDS),
        "rfp_vdd": {"supplies": list(RFP_VDD_SUPPLIES), "c_f": RFP_VDD_C,
                    "rate_hz": RATES_HZ[-1]},
        "noise": {"rms_v": NOISE_RMS_V, "step_s": NOISE_STEP_S, "generator": "numpy PCG64"},
        "package": {"bond_l_h": BOND_L_H, "bond_r_ohm": BOND_R_OHM, "decap_f": DECAP_F},
        "slot_s": SLOT_S, "settle_slots": settle_slots(bits),
        "didt_grid_s": DIDT_GRID_S, "tmax_s": CB.COLUMN_TMAX, "input_slew_s": CB.INPUT_SLEW,
        "runs": runs,
        "summary": summarize(runs, bits),
        "traces": traces,
        "ngspice_cpu_s": round((cpu1.ru_utime - cpu0.ru_utime)
                               + (cpu1.ru_stime - cpu0.ru_stime), 1),
    }


# ----------------------------------------------------------------------------
# the report
# ----------------------------------------------------------------------------

def _n(x: float, scale: float, fmt: str) -> str:
    return "-" if x is None or not math.isfinite(x) else format(x * scale, fmt)


def _r(x: float) -> str:
    if x is None or not math.isfinite(x):
        return "-"
    return f"{x:.3g}"


FIGURES = (  # key, heading, scale, format
    ("i_mean_a", "mean current (uA)", 1e6, ".2f"),
    ("i_ac_rms_a", "AC rms (uA)", 1e6, ".2f"),
    ("i_pp_a", "peak-to-peak (uA)", 1e6, ".1f"),
    ("didt_max_a_per_s", "max abs di/dt (mA/ns)", 1e-6, ".3f"),
    ("energy_per_count_j", "energy per count (fJ)", 1e15, ".1f"),
)


def _shown(path: str) -> str:
    """A path as the report shows it: relative to the project when inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return path


def report_text(results: dict, png_name: str = "counter-vs-kit.png") -> str:
    """The markdown of reports/counter-vs-kit.md, from compare()'s results alone."""
    bits = results["bits"]
    runs, summ = results["runs"], results["summary"]
    mp = results["msb_periods"]
    noise, pkg = results["noise"], results["package"]
    rl = [rate_label(r) for r in results["rates_hz"]]
    slow = results["rates_hz"][0]
    L = [f"# Supply current: the {bits}-bit MCML column beside a counter of kit cells", "",
         "Tuned-tally specification, sections 1 and 9.1: a static CMOS counter draws its "
         "current in spikes when hits arrive, an MCML counter a nearly constant current.  "
         "Compared, not passed or failed.  Written by tuned_tally.counter.supply.", "",
         "## The two counters", "",
         f"- **MCML column**: `{results['mcml']['subckt']}`, the kpex extraction of its layout "
         f"(`{_shown(results['mcml']['netlist'])}`), in the column bench (counter/bench.py: "
         "bias from "
         "a diode copy of the tail and the ideal replica, CK through one schematic "
         "mcml_buf_x1, the other inputs ideal differential sources).",
         f"- **Kit counter**: `{results['kit']['subckt']}`, the same count/shift ripple "
         f"function of {' + '.join(results['kit']['cells'])} per bit and a dummy bit, the "
         "kit cells' own SPICE view (counter/kit.py), inputs ideal CMOS sources.",
         f"- Both at {results['corner']} ({results['vdd_v']:g} V), the same event sequence on "
         "the same slot timing (counter/bench.py _slots, _edges), inputs ramps "
         f"{results['input_slew_s'] * 1e12:g} ps (20-80 %), ngspice's largest step "
         f"{results['tmax_s'] * 1e12:g} ps.  The current is the one into the counter's "
         "VDD pin (a 0 V source in series with it); bias, clock buffer and input sources "
         "sit on an ideal supply.", "",
         "## Stimulus and checks", ""]
    for r, lab in zip(results["rates_hz"], rl):
        run = runs[run_key("mcml", r, "ideal")]
        k = int(round(1.0 / (r * run["slot_s"])))
        every = "back to back" if k == 1 else f"one every {k} slots"
        L.append(f"- {lab}: {run['hits']} hits, {every}: "
                 f"{mp[lab]} MSB period{'s' if mp[lab] > 1 else ''} of {2 ** bits} hits (the "
                 f"measured window, {run['window_hits']} hits, "
                 f"{run['window_hits'] / r * 1e9:g} ns) + {results['extra_hits']} more; "
                 f"{run['slots']} slots in all, {run['t_stop_s'] * 1e9:g} ns simulated.")
    L += [f"- Slots of {results['slot_s'] * 1e9:g} ns in every run (a CK pulse rises at its "
          "slot's start and falls half way): a hit is the same "
          f"{results['slot_s'] * 1e9 / 2:g} ns pulse at both rates.  Sequence: clear (S = 1, "
          f"SI = 0, {bits} SCK pulses; S = 0 inside one more SCK pulse), the hits, "
          f"{results['settle_slots']} idle slots for the ripple to settle, the count shifted "
          f"out (S = 1, {bits} SCK pulses, MSB first).",
          "- Every run is checked against the reference model (counter/model.py): cleared "
          "before the hits, the count after the idle slots, the bits shifted out, and where "
          "hits are at least the settling time apart the state before every next hit.  A run "
          "that fails is an error, not a figure.", "",
          "| run | " + " | ".join(f"{COUNTER_NAMES[c]}: shifted out / hit states read / "
                                  "time points" for c in COUNTERS) + " |",
          "|---|---|---|"]
    for r, lab in zip(results["rates_hz"], rl):
        for s in results["supplies"]:
            cells = []
            for c in COUNTERS:
                x = runs[run_key(c, r, s)]
                ch = x["check"]
                cells.append(f"{''.join(map(str, ch['stream']))} (count {ch['count_expected']}"
                             f": {'correct' if ch['ok'] else 'WRONG'}) / "
                             f"{ch['hit_states_read']} / {x['time_points']}")
            L.append(f"| {lab} {s} | " + " | ".join(cells) + " |")
    rv = results.get("rfp_vdd")
    if rv:
        lab = rate_label(rv["rate_hz"])
        got = [runs[run_key("mcml", rv["rate_hz"], s)] for s in rv["supplies"]]
        L += ["", f"The MCML column with RFP decoupled to its VDD pin (MSB timing below), {lab} "
              + " / ".join(g["supply"].removesuffix(RFP_VDD) for g in got) + ": "
              + " / ".join(f"{''.join(map(str, g['check']['stream']))} (count "
                           f"{g['check']['count_expected']}: "
                           f"{'correct' if g['check']['ok'] else 'WRONG'})" for g in got)
              + "."]
    L += ["", "## Supplies", "",
          "- **ideal**: the corner's VDD.",
          f"- **noise**: VDD carrying the waveform of ngspice `trnoise({noise['rms_v'] * 1e3:g}m "
          f"{noise['step_s'] * 1e12:g}p)`: a Gaussian sample of {noise['rms_v'] * 1e3:g} mV rms "
          f"every {noise['step_s'] * 1e12:g} ps, linear between samples, the first sample 0; "
          f"seeds {', '.join(map(str, results['seeds']))} ({noise['generator']}; the same "
          "samples for both counters).  Written as a PWL source from a seeded generator "
          "because ngspice 45's trnoise draws from a generator seeded at start-up from its "
          "process id, which `set rndseed` (in .spiceinit or .control), `setseed` and "
          "`.options seed` do not reseed: two runs with one seed differed.  A seed fixes the "
          "deck's text, so two runs with one seed give identical numbers.",
          f"- **package**: VDD through a bond wire ({pkg['bond_l_h'] * 1e9:g} nH, "
          f"{pkg['bond_r_ohm']:g} Ohm) onto an on-chip decoupling capacitor "
          f"({pkg['decap_f'] * 1e12:g} pF), the counter's VDD pin on the on-chip node "
          f"(resonance {1e-9 / (2 * math.pi * math.sqrt(pkg['bond_l_h'] * pkg['decap_f'])):.2f}"
          " GHz).", ""]
    L += ["## How each figure is computed", "",
          f"Over the window of whole MSB periods of hits (from the first hit's slot start, "
          f"2^{bits} hit periods per MSB period), from the wrdata file of the counter's supply "
          "current and its VDD pin's voltage, time points as ngspice wrote them, the window's "
          "ends interpolated:",
          "",
          "- mean current: the integral of i over the window / its length; AC rms: the rms "
          "of i - mean, the same way;",
          "- peak-to-peak: max - min of the time points in the window;",
          f"- max abs di/dt: i resampled (linear) on a {results['didt_grid_s'] * 1e12:g} ps "
          "grid from the window's start, the largest step / the grid step;",
          "- on-chip bounce: max - min of the VDD pin's voltage in the window (package);",
          "- energy per count: the integral of v(VDD pin) x i over the window / the window's "
          "hits, nothing subtracted (idle power included);",
          "- MSB timing under noise: the MSB's crossings (MCML: Q - QN through 0; kit: Q "
          "through VDD / 2) of the window's hits; each edge's time against the same edge of "
          "the ideal-supply run (edge error), each period (an edge to the next of the same "
          "direction) against the same period of the ideal run (period jitter); both seeds "
          "pooled, sample std and max - min with their count;",
          f"- power at {summ['power']['rate_hz'] / 1e6:g} Mcps: idle power = mean v x i over "
          f"the second half of the first (idle) slot of the {rl[0]} ideal run; MCML: its "
          "idle power (its current is flat); kit: idle power + its energy per count at "
          f"{rl[0]} x {summ['power']['rate_hz'] / 1e6:g} Mcps.", ""]
    # side by side tables
    same_points = all(runs[run_key("mcml", r, x)]["time_points"]
                      == runs[run_key("kit", r, x)]["time_points"]
                      for r in results["rates_hz"] for x in results["supplies"])
    L += ["## Supply current, side by side", "",
          "Under noise both currents carry the noise charging each counter's own capacitance "
          f"on VDD (C dV/dt of a new {noise['rms_v'] * 1e3:g} mV rms sample every "
          f"{noise['step_s'] * 1e12:g} ps): compare the ideal rows for the counters' own "
          f"switching.  ngspice's largest step is {results['tmax_s'] * 1e12:g} ps"
          + (" and it stepped at it except after input edges and noise samples (both "
             "counters got the same time points in every run)"
             if same_points else "")
          + f": the {results['didt_grid_s'] * 1e12:g} ps grid interpolates between steps, "
          "and di/dt and peak-to-peak are those of that resolution.", ""]
    head = "| supply | " + " | ".join(f"{h}: MCML / kit" for _, h, _, _ in FIGURES) + " |"
    for r, lab in zip(results["rates_hz"], rl):
        L += [f"### {lab}", "", head, "|---" * (len(FIGURES) + 1) + "|"]
        for s in results["supplies"]:
            row = summ["table"][f"{lab}/{s}"]
            L.append(f"| {s} | " + " | ".join(
                f"{_n(row[k]['mcml'], sc, fm)} / {_n(row[k]['kit'], sc, fm)}"
                for k, _, sc, fm in FIGURES) + " |")
        L.append("")
    L += ["## Ratios MCML / kit", "",
          "| rate / supply | " + " | ".join(h.split(" (")[0] for _, h, _, _ in FIGURES)
          + " | on-chip bounce |",
          "|---" * (len(FIGURES) + 2) + "|"]
    for lab in rl:
        for s in results["supplies"]:
            row = summ["table"][f"{lab}/{s}"]
            L.append(f"| {lab} {s} | " + " | ".join(_r(row[k]["ratio"]) for k, _, _, _ in FIGURES)
                     + f" | {_r(row['v_pp_v']['ratio']) if s == 'package' else '-'} |")
    L += ["", "## On-chip supply bounce behind the package", "",
          "| rate | MCML: VDD pin p-p (mV) | kit: VDD pin p-p (mV) | MCML / kit |",
          "|---|---|---|---|"]
    for lab in rl:
        row = summ["table"][f"{lab}/package"]["v_pp_v"]
        L.append(f"| {lab} | {_n(row['mcml'], 1e3, '.2f')} | {_n(row['kit'], 1e3, '.2f')} | "
                 f"{_r(row['ratio'])} |")
    L += ["", "## MSB timing under noise", "",
          f"Both seeds pooled; MSB period {2 ** bits} hit periods.  A window of one MSB "
          "period holds two MSB edges and no whole period.", "",
          "| counter | rate | edge error std / p-p (ps) | edges | period jitter std / p-p (ps) "
          "| periods |", "|---|---|---|---|---|---|"]
    rows = [(COUNTER_NAMES[c], lab, f"{c}/{lab}") for c in COUNTERS for lab in rl]
    rv = results.get("rfp_vdd")
    if rv and f"mcml{RFP_VDD}/{rate_label(rv['rate_hz'])}" in summ["jitter"]:
        lab = rate_label(rv["rate_hz"])
        rows.append((f"MCML column, RFP decoupled to its VDD pin", lab, f"mcml{RFP_VDD}/{lab}"))
    for name, lab, key in rows:
        j = summ["jitter"][key]
        L.append(f"| {name} | {lab} | {_n(j['edge']['std_s'], 1e12, '.2f')} / "
                 f"{_n(j['edge']['pp_s'], 1e12, '.2f')} | {j['edge']['n']} | "
                 f"{_n(j['period']['std_s'], 1e12, '.2f')} / "
                 f"{_n(j['period']['pp_s'], 1e12, '.2f')} | {j['period']['n']} |")
    L += [""]
    for lab in rl:
        jm, jk = summ["jitter"][f"mcml/{lab}"], summ["jitter"][f"kit/{lab}"]
        e_ratio = _ratio(jm["edge"]["std_s"], jk["edge"]["std_s"])
        p_ratio = _ratio(jm["period"]["std_s"], jk["period"]["std_s"])
        L.append(f"- {lab}, MCML / kit: edge error std {_r(e_ratio)}, "
                 f"period jitter std {_r(p_ratio)}.")
    if rv:
        L.append(f"- The column bench holds RFP, the loads' gate bias, against ground (its "
                 "replica on the ideal supply, an RC to ground): noise on the column's VDD is "
                 "noise on every load's source-gate voltage, which sets the swing and so each "
                 "bit's delay.  The last row adds "
                 f"{rv['c_f'] * 1e12:g} pF from RFP to the column's VDD pin (RFP follows the pin, "
                 "as a load bias decoupled to its own supply does); its current figures hold "
                 "that capacitor's current and are not reported.")
    p = summ["power"]
    dep = summ["rate_dependence"]
    L += ["", f"## Power at {p['rate_hz'] / 1e6:g} Mcps", "",
          "| counter | idle power (uW) | energy per count (fJ) | power (uW) |",
          "|---|---|---|---|",
          f"| MCML column | {_n(p['mcml_w'], 1e6, '.2f')} | (flat) | "
          f"{_n(p['mcml_w'], 1e6, '.2f')} |",
          f"| kit counter | {_n(p['kit_idle_w'], 1e6, '.4f')} | "
          f"{_n(p['kit_energy_per_count_j'], 1e15, '.1f')} | {_n(p['kit_w'], 1e6, '.4f')} |",
          "", f"- MCML / kit: {_r(p['ratio'])}.  The kit's energy per count holds its idle "
          f"power over one {rl[0]} hit period, counted twice in its power: "
          f"{_n(p['kit_idle_twice_share'], 100, '.2g')} % of it.",
          "- Mean current against the hit rate (ideal supply): " + "; ".join(
              f"{COUNTER_NAMES[c]} {_n(dep[c]['low_a'], 1e6, '.2f')} uA at {rl[0]}, "
              f"{_n(dep[c]['high_a'], 1e6, '.2f')} uA at {rl[-1]} (x {_r(dep[c]['high_over_low'])})"
              for c in COUNTERS) + ".", "",
          "## Figure", "",
          f"![supply currents]({png_name})", "",
          f"Supply current of both counters over the first MSB period of the window at {rl[0]} "
          f"(ideal supply), {2 ** bits} hits, on the {results['didt_grid_s'] * 1e12:g} ps grid.",
          ""]
    return "\n".join(L)


def write_plot(results: dict, path_png) -> Path:
    """The figure: both supply currents over one MSB period at the lower
    rate; fixed size and dpi, no metadata (the bytes follow the data)."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    fig = Figure(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot(1, 1, 1)
    colours = {"mcml": "tab:blue", "kit": "tab:red"}
    for c in COUNTERS:
        tr = results["traces"][c]
        ax.plot(np.asarray(tr["t_s"]) * 1e9, np.asarray(tr["i_a"]) * 1e6, lw=0.6,
                color=colours[c], label=COUNTER_NAMES[c])
    lab = rate_label(results["rates_hz"][0])
    ax.set_xlabel(f"time from the window's first hit (ns), hits at {lab}")
    ax.set_ylabel("supply current (uA)")
    ax.legend(loc="center right", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    path_png = Path(path_png)
    path_png.parent.mkdir(parents=True, exist_ok=True)
    tmp = path_png.with_name(f".{path_png.name}.{os.getpid()}.tmp")
    try:
        fig.savefig(tmp, format="png", dpi=PLOT_DPI, metadata={"Software": None})
        tmp.replace(path_png)
    finally:
        if tmp.exists():
            tmp.unlink()
    return path_png


def write_report(results: dict, path_md, path_png) -> tuple[Path, Path]:
    """reports/counter-vs-kit.md and its PNG, from compare()'s results alone:
    the same results give the same bytes."""
    png = write_plot(results, path_png)
    md = write_atomic(path_md, report_text(results, Path(path_png).name))
    return Path(md), png


REPORT = "counter-vs-kit"     # OUT/counter-vs-kit.md, .png, .json


def _input_key(netlist: Path) -> str:
    """The netlist, the benches' sources and the tools: an unchanged key
    leaves the report as it is (the matrix is minutes of ngspice)."""
    import hashlib
    from ..flow import environment_key
    h = hashlib.sha256(Path(netlist).read_bytes())
    pkg = Path(__file__).resolve().parents[1]
    for f in sorted(pkg.rglob("*.py")):
        h.update(f.relative_to(pkg).as_posix().encode() + f.read_bytes())
    h.update(environment_key().encode())
    return h.hexdigest()[:16]


def build_report(netlist, subckt: str, out_dir) -> list[Path]:
    """OUT/counter-vs-kit.md, .png and .json (the results), cached by
    _input_key; the runs stay in OUT/run."""
    import json
    from ..flow import cached_build
    netlist, out_dir = Path(netlist), Path(out_dir)
    if not netlist.exists():
        raise TallyError(str(netlist), "(netlist)", "missing: build the column first "
                         "(make counters)")

    def build(tmp: Path) -> list[Path]:
        results = compare(netlist, subckt, tmp / "run")
        js = write_atomic(tmp / f"{REPORT}.json", json.dumps(results, indent=1) + "\n")
        md, png = write_report(results, tmp / f"{REPORT}.md", tmp / f"{REPORT}.png")
        return [Path(md), png, Path(js)]

    return cached_build(out_dir, REPORT, _input_key(netlist), build, keep=("run",))


def main(argv=None) -> int:
    """NETLIST SUBCKT OUT_DIR: the matrix and the report (build_report)."""
    import sys
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 3:
        print("usage: python -m tuned_tally.counter.supply NETLIST SUBCKT OUT_DIR",
              file=sys.stderr)
        return 2
    try:
        for p in build_report(*args):
            print(p)
    except TallyError as e:
        print(f"tuned-tally: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Liberty (NLDM) views of one MCML cell, one file per corner.

The characterisation results enter through liberty_data_from_results(), the
one place that knows the results dict's shape; map a different shape there.
Units in the file: ns, pF, V, nW (the dict holds seconds, farads, amperes).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import TallyError
from ..spec import CellSpec

# Corner name -> (supply V, temperature C). The kit's own Liberty pairs tt
# with 25 C; this project characterises tt at 27 C.
CORNERS = {
    "tt": (1.20, 27.0),
    "ss": (1.08, 125.0),
    "ff": (1.32, -40.0),
}
PROCESS = {"tt": 1.0, "ss": 1.0, "ff": 1.0}

# Output function of Z per cell function (ZN is its complement).
FUNCTIONS = {
    "buf": "A",
}

# (output, input, timing_sense)
ARCS = (
    ("Z", "A", "positive_unate"),
    ("Z", "AN", "negative_unate"),
    ("ZN", "AN", "positive_unate"),
    ("ZN", "A", "negative_unate"),
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class CornerData:
    """One corner in Liberty units (ns, pF, V, C, nW)."""
    vdd: float
    temp: float
    leakage_nw: float
    input_cap_pf: float
    bias_cap_pf: float
    slews_ns: tuple
    loads_pf: tuple
    tables_ns: dict  # name -> tuple of rows (one row per slew, one column per load)


def liberty_data_from_results(corner: str, res: dict) -> CornerData:
    """Adapter: one corner of the characterisation results -> CornerData.

    Assumed shape (SI units):
      {"vdd_v": V, "temp_c": C, "tail_current_a": A, "input_cap_f": F, "bias_cap_f": F,
       "nldm": {"input_slew_s": [s], "load_f": [F], "cell_rise": [[s]], "cell_fall": [[s]],
                "rise_transition": [[s]], "fall_transition": [[s]]}}
    Table rows follow slews, columns follow loads.
    """
    src = f"results[{corner!r}]"
    try:
        vdd = float(res.get("vdd_v", CORNERS.get(corner, (None,))[0]))
        temp = float(res.get("temp_c", CORNERS.get(corner, (None, None))[1]))
        itail = float(res["tail_current_a"])
        cin = float(res["input_cap_f"])
        cbias = float(res["bias_cap_f"])
        nldm = res["nldm"]
        slews = tuple(float(s) * 1e9 for s in nldm["input_slew_s"])
        loads = tuple(float(c) * 1e12 for c in nldm["load_f"])
        tables = {}
        for t in TABLES:
            rows = tuple(tuple(float(v) * 1e9 for v in row) for row in nldm[t])
            if len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
                raise TallyError(src, f"nldm.{t}",
                                 f"expected {len(slews)}x{len(loads)} (slews x loads)")
            tables[t] = rows
    except KeyError as e:
        raise TallyError(src, str(e.args[0]), "missing") from None
    except (TypeError, ValueError) as e:
        raise TallyError(src, "(value)", str(e)) from None
    if len(slews) < 2 or len(loads) < 2:
        raise TallyError(src, "nldm", "need at least 2 slews and 2 loads")
    if list(slews) != sorted(set(slews)) or list(loads) != sorted(set(loads)):
        raise TallyError(src, "nldm", "slews and loads must be strictly increasing")
    return CornerData(vdd=vdd, temp=temp, leakage_nw=vdd * itail * 1e9,
                      input_cap_pf=cin * 1e12, bias_cap_pf=cbias * 1e12,
                      slews_ns=slews, loads_pf=loads, tables_ns=tables)


def _n(v: float) -> str:
    return f"{v:.6g}"


def _volts_name(v: float) -> str:
    return f"{v:.2f}".replace(".", "p") + "V"


def _temp_name(t: float) -> str:
    s = f"{t:g}"
    return (s.replace("-", "m")).replace(".", "p") + "C"


def library_name(corner: str, d: CornerData) -> str:
    return f"tuned_tally_{corner}_{_volts_name(d.vdd)}_{_temp_name(d.temp)}"


def liberty_text(spec: CellSpec, corner: str, d: CornerData, area_um2: float,
                 cell_name: str) -> str:
    if spec.function not in FUNCTIONS:
        raise TallyError(spec.source or "spec", "function",
                         f"no Liberty function for {spec.function!r}")
    zf = FUNCTIONS[spec.function]
    lib = library_name(corner, d)
    tmpl = f"tt_delay_{len(d.slews_ns)}x{len(d.loads_pf)}"
    L = []
    a = L.append
    a(f"library ({lib}) {{")
    a(f'  comment : "tuned_tally MCML cells, corner {corner}";')
    a("  delay_model : table_lookup;")
    a('  time_unit : "1ns";')
    a('  voltage_unit : "1V";')
    a('  current_unit : "1uA";')
    a('  leakage_power_unit : "1nW";')
    a('  pulling_resistance_unit : "1kohm";')
    a("  capacitive_load_unit (1,pf);")
    for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                 ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                 ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                 ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80)):
        a(f"  {k} : {v};")
    a("  slew_derate_from_library : 1;")
    a(f"  nom_process : {_n(PROCESS.get(corner, 1.0))};")
    a(f"  nom_voltage : {_n(d.vdd)};")
    a(f"  nom_temperature : {_n(d.temp)};")
    a(f"  operating_conditions ({lib}) {{")
    a(f"    process : {_n(PROCESS.get(corner, 1.0))};")
    a(f"    voltage : {_n(d.vdd)};")
    a(f"    temperature : {_n(d.temp)};")
    a("  }")
    a(f"  default_operating_conditions : {lib};")
    a(f"  voltage_map (VDD, {_n(d.vdd)});")
    a("  voltage_map (VSS, 0);")
    a(f"  lu_table_template ({tmpl}) {{")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f'    index_1 ("{", ".join(_n(s) for s in d.slews_ns)}");')
    a(f'    index_2 ("{", ".join(_n(c) for c in d.loads_pf)}");')
    a("  }")
    a(f"  cell ({cell_name}) {{")
    a(f"    area : {_n(area_um2)};")
    a("    dont_use : true;")
    a(f"    cell_leakage_power : {_n(d.leakage_nw)};")
    a("    leakage_power () {")
    a(f"      value : {_n(d.leakage_nw)};")
    a('      related_pg_pin : "VDD";')
    a("    }")
    a("    pg_pin (VDD) {")
    a("      voltage_name : VDD;")
    a("      pg_type : primary_power;")
    a("    }")
    a("    pg_pin (VSS) {")
    a("      voltage_name : VSS;")
    a("      pg_type : primary_ground;")
    a("    }")
    for p in ("A", "AN"):
        a(f"    pin ({p}) {{")
        a("      direction : input;")
        a(f"      capacitance : {_n(d.input_cap_pf)};")
        a('      related_power_pin : "VDD";')
        a('      related_ground_pin : "VSS";')
        a("    }")
    for p, what in (("RFN", "tail current bias"), ("RFP", "load bias from the replica")):
        a(f"    /* {p}: analog bias input ({what}), a static DC level: not a logic signal. */")
        a(f"    pin ({p}) {{")
        a("      direction : input;")
        a(f"      capacitance : {_n(d.bias_cap_pf)};")
        a('      related_power_pin : "VDD";')
        a('      related_ground_pin : "VSS";')
        a("    }")
    funcs = {"Z": zf, "ZN": f"!({zf})"}
    rows_fmt = lambda rows: ", \\\n          ".join(
        '"' + ", ".join(_n(v) for v in r) + '"' for r in rows)
    for out in ("Z", "ZN"):
        a(f"    pin ({out}) {{")
        a("      direction : output;")
        a(f'      function : "{funcs[out]}";')
        a('      related_power_pin : "VDD";')
        a('      related_ground_pin : "VSS";')
        a(f"      max_capacitance : {_n(d.loads_pf[-1])};")
        for o, i, sense in ARCS:
            if o != out:
                continue
            a("      timing () {")
            a(f'        related_pin : "{i}";')
            a(f"        timing_sense : {sense};")
            a("        timing_type : combinational;")
            for t in TABLES:
                a(f"        {t} ({tmpl}) {{")
                a(f"          values ({rows_fmt(d.tables_ns[t])});")
                a("        }")
            a("      }")
        a("    }")
    a("  }")
    a("}")
    return "\n".join(L) + "\n"


def write_liberty(spec: CellSpec, results_by_corner: dict, area_um2: float, out_dir,
                  cell_name: str) -> list[Path]:
    """Write one .lib per corner in results_by_corner; returns the paths."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    if not results_by_corner:
        raise TallyError("results", "(corners)", "no corner results to write")
    paths = []
    for corner, res in results_by_corner.items():
        d = liberty_data_from_results(corner, res)
        path = out_dir / f"{cell_name}_{corner}.lib"
        tmp = path.with_suffix(".lib.tmp")
        tmp.write_text(liberty_text(spec, corner, d, area_um2, cell_name))
        tmp.replace(path)
        paths.append(path)
    return paths

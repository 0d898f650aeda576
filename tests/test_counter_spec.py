"""Counter specs (tuned-tally specification, section 4.2): each bad case fails
with one line naming its file and field; the column specs load with their
numbers; the ranges hold at their edges."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from tuned_tally.errors import TallyError
from tuned_tally.spec.counter_spec import CounterSpec, load_counter_spec, parse_counter_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "counters"
GOOD = ROOT / "counters" / "mcml_ripple4_x1.yaml"

BAD = {
    "bits_3.yaml": "bits",
    "bits_17.yaml": "bits",
    "bits_not_int.yaml": "bits",
    "kind_sync.yaml": "kind",
    "kind_unknown.yaml": "kind",
    "mode_unknown.yaml": "mode",
    "drive_x8.yaml": "drive",
    "drive_x2.yaml": "drive",
    "bias_replica.yaml": "bias",
    "bias_unknown.yaml": "bias",
    "missing_drive.yaml": "drive",
    "missing_bound.yaml": "delay_spread_bound_ps",
    "unknown_field.yaml": "clock_mhz",
    "malformed.yaml": "(yaml)",
    "name_not_stem.yaml": "name",
}


def _one_line_error(path: Path, field: str) -> str:
    with pytest.raises(TallyError) as e:
        load_counter_spec(path)
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith(f"{path}: {field}: "), msg
    assert e.value.field == field and e.value.source == str(path)
    return msg


@pytest.mark.parametrize("case,field", sorted(BAD.items()))
def test_bad_counter_spec_names_file_and_field(case, field):
    _one_line_error(CASES / case, field)


def test_refusals_say_why():
    assert "mcml_cebit" in _one_line_error(CASES / "kind_sync.yaml", "kind")
    assert "use bias: pins" in _one_line_error(CASES / "bias_replica.yaml", "bias")
    assert "mcml_cbit_x2" in _one_line_error(CASES / "drive_x2.yaml", "drive")
    assert "missing" in _one_line_error(CASES / "missing_drive.yaml", "drive")


@pytest.mark.parametrize("path,bits", [(GOOD, 4),
                                       (ROOT / "counters" / "mcml_ripple16_x1.yaml", 16)])
def test_column_specs_load(path, bits):
    s = load_counter_spec(path)
    assert isinstance(s, CounterSpec)
    assert (s.name, s.bits, s.kind, s.mode, s.drive, s.bias) == (
        path.stem, bits, "ripple", "count_shift", 1, "pins")
    assert s.bit_cell == "mcml_cbit_x1"
    assert s.spread_bound == (("tt", pytest.approx(50e-12)), ("ss", pytest.approx(60e-12)))
    assert s.spread_bound_s("tt") == pytest.approx(50e-12)
    assert s.spread_bound_s("ss") == pytest.approx(60e-12)
    assert s.spread_bound_s("ff") is None
    assert s.source == str(path)


def _variant(tmp_path: Path, stem: str, **changes) -> Path:
    """The good spec named `stem` with `changes` (None drops a field), as
    tmp_path/STEM.yaml."""
    data = yaml.safe_load(GOOD.read_text())
    data["name"] = stem
    for k, v in changes.items():
        if v is None:
            data.pop(k)
        else:
            data[k] = v
    p = tmp_path / f"{stem}.yaml"
    p.write_text(yaml.safe_dump(data))
    return p


@pytest.mark.parametrize("bits", [4, 5, 15, 16])
def test_bits_inside_the_range_load(tmp_path, bits):
    assert load_counter_spec(_variant(tmp_path, f"b{bits}", bits=bits)).bits == bits


@pytest.mark.parametrize("bits", [3, 17, 0, -4, 4.0, 4.5, True, "4", None])
def test_bits_outside_the_range_or_not_whole_fail(tmp_path, bits):
    _one_line_error(_variant(tmp_path, "bad_bits", bits=bits), "bits")


@pytest.mark.parametrize("tt,ss", [(1, 1000), (1.0, 999.9), (1000, 1)])
def test_bounds_inside_the_range_load(tmp_path, tt, ss):
    s = load_counter_spec(_variant(tmp_path, "edge", delay_spread_bound_ps={"tt": tt, "ss": ss}))
    assert s.spread_bound_s("tt") == pytest.approx(tt * 1e-12, rel=1e-12)
    assert s.spread_bound_s("ss") == pytest.approx(ss * 1e-12, rel=1e-12)


@pytest.mark.parametrize("tt,ss,field", [
    (0.99, 60, "delay_spread_bound_ps.tt"),
    (50, 1000.5, "delay_spread_bound_ps.ss"),
    (0, 60, "delay_spread_bound_ps.tt"),
    (50, -1, "delay_spread_bound_ps.ss"),
    (True, 60, "delay_spread_bound_ps.tt"),
    ("50", 60, "delay_spread_bound_ps.tt"),
    (float("nan"), 60, "delay_spread_bound_ps.tt"),
])
def test_bounds_outside_the_range_fail(tmp_path, tt, ss, field):
    _one_line_error(_variant(tmp_path, "bad_bound", delay_spread_bound_ps={"tt": tt, "ss": ss}),
                    field)


@pytest.mark.parametrize("bound", [{"tt": 50}, {"tt": 50, "ss": 60, "ff": 40}, [50, 60], 50])
def test_bound_must_name_exactly_tt_and_ss(tmp_path, bound):
    _one_line_error(_variant(tmp_path, "bad_corners", delay_spread_bound_ps=bound),
                    "delay_spread_bound_ps")


@pytest.mark.parametrize("drive", ["x4", "x3", 1, "X1"])
def test_drive_names(tmp_path, drive):
    """x4 is a drive whose bit cell is missing; the rest are not drives."""
    msg = _one_line_error(_variant(tmp_path, "bad_drive", drive=drive), "drive")
    assert ("mcml_cbit_x4" in msg) == (drive == "x4")


@pytest.mark.parametrize("field", ["name", "bits", "kind", "mode", "bias"])
def test_each_field_is_required(tmp_path, field):
    _one_line_error(_variant(tmp_path, "gap", **{field: None}), field)


def test_name_must_be_an_identifier(tmp_path):
    p = tmp_path / "9col.yaml"
    p.write_text(GOOD.read_text().replace("name: mcml_ripple4_x1", "name: 9col"))
    _one_line_error(p, "name")


def test_unreadable_and_non_mapping_files(tmp_path):
    _one_line_error(tmp_path / "absent.yaml", "(file)")
    listed = tmp_path / "listed.yaml"
    listed.write_text("- name: listed\n- bits: 4\n")
    _one_line_error(listed, "(top)")
    empty = tmp_path / "empty.yaml"
    empty.write_text("")
    _one_line_error(empty, "(top)")
    binary = tmp_path / "binary.yaml"
    binary.write_bytes(b"\xff\xfe\x00name")
    _one_line_error(binary, "(file)")


def test_parse_takes_the_name_from_the_source():
    data = yaml.safe_load(GOOD.read_text())
    assert parse_counter_spec(data, "somewhere/mcml_ripple4_x1.yaml").bits == 4
    with pytest.raises(TallyError, match=r"^other\.yaml: name: "):
        parse_counter_spec(data, "other.yaml")

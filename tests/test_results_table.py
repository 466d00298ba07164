# ----------------------------------------------------------------------------
# test_results_table.py  README results table from sign-off values
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import results_table as rt  # noqa: E402


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [",".join(str(cell) for cell in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_worst_sample_each_side():
    entries = [(0.08, "mV", "schematic"), (0.21, "mV", "schematic"), (0.02, "mV", "schematic")]
    assert rt.worst(entries, "at most 0.25") == pytest.approx(0.21)
    assert rt.worst(list(reversed(entries)), "at most 0.25") == pytest.approx(0.21)
    assert rt.worst(entries, "at least 0") == pytest.approx(0.02)
    assert rt.worst([(-7.0, "mV", "x"), (3.0, "mV", "x")], "printed") == pytest.approx(-7.0)
    assert rt.worst([(3.0, "mV", "x"), (-7.0, "mV", "x")], "printed") == pytest.approx(-7.0)


def test_values_by_corner_and_sample(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        ("residual_offset", "tt sample 1", 0.1, "mV", "schematic"),
        ("residual_offset", "tt sample 2", 0.2, "mV", "schematic"),
        ("residual_offset", "ss_cold sample 1", 0.05, "mV", "schematic"),
    ])
    values = rt.read_values(path)
    assert [entry[0] for entry in values["residual_offset"]["tt"]] == [0.1, 0.2]
    assert values["residual_offset"]["ss_cold"][0][0] == pytest.approx(0.05)


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("residual_offset", "tt", "abc", "mV", "schematic")])
    with pytest.raises(rt.TableError, match="not a number"):
        rt.read_values(path)


def test_missing_file_and_row_fail(tmp_path):
    with pytest.raises(rt.TableError, match="no file"):
        rt.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(rt.TableError, match="has no value"):
        rt.build({}, {})


def test_markers_needed():
    with pytest.raises(rt.TableError, match="markers"):
        rt.replace_block("no table here", ["| a |"])
    text = f"before\n{rt.BEGIN}\nold\n{rt.END}\nafter"
    assert rt.replace_block(text, ["new"]) == f"before\n{rt.BEGIN}\nnew\n{rt.END}\nafter"


def test_row_of_one_corner_names_it(tmp_path, monkeypatch):
    monkeypatch.setattr(rt, "ROWS", [("residual_settling_window", "Residual, one case")])
    path = write_values(tmp_path / "values.csv", [
        ("residual_settling_window", "ss_cold chain_offset_na 7.79", 0.04, "mV", "schematic"),
    ])
    lines = rt.build(rt.read_values(path), {"residual_settling_window": "at most 0.25"})
    assert lines[-1].startswith("| Residual, one case | at most 0.25 | ss_cold only | 0.04 | ss_cold only |")

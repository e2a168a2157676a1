# ==============================================================================
# test_operating.py    the operating-window table and edge search
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def values_csv(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def window_rows(full_scale=190.0):
    rows = []
    for corner in ("tt", "ff_hot"):
        for cm in (-0.02, 0.02):
            where = f"{corner} cm_offset={cm} ibias_scale=0.9"
            low = full_scale if (corner, cm) == ("ff_hot", 0.02) else 220.0
            rows += [("full_scale", where, low), ("weight_inl", where, 0.2), ("endpoint_nl", where, 1.5)]
    return rows


def test_window_table_marks_the_figure_outside_its_limit(tmp_path):
    window = script("operating_window")
    found = window.read(values_csv(tmp_path / "values.csv", window_rows(175.0)))
    lines = window.table(found, window.limits(), ["tt", "ff_hot"])
    marked = [line for line in lines if "*" in line and line.startswith("ff_hot")]
    assert len(marked) == 1 and "175.0*" in marked[0] and "+20" in marked[0] and "126.0" in marked[0]
    assert lines[-1].startswith("1 figures")


def test_window_table_holds_inside_its_limits(tmp_path):
    window = script("operating_window")
    found = window.read(values_csv(tmp_path / "values.csv", window_rows(180.0)))
    assert window.table(found, window.limits(), ["tt", "ff_hot"])[-1].startswith("0 figures")


def test_window_table_fails_on_a_missing_figure_or_corner(tmp_path):
    window = script("operating_window")
    rows = window_rows()[:-1]
    with pytest.raises(SystemExit, match="no figure"):
        window.table(window.read(values_csv(tmp_path / "values.csv", rows)), window.limits(), ["tt", "ff_hot"])
    found = window.read(values_csv(tmp_path / "values.csv", window_rows()))
    with pytest.raises(SystemExit, match="no runs"):
        window.table(found, window.limits(), ["tt", "ss_cold", "ff_hot"])
    with pytest.raises(SystemExit, match="missing"):
        window.read(tmp_path / "absent.csv")


def test_edge_takes_the_worst_corner_by_the_sense_of_the_limit(tmp_path):
    edge = script("operating_edge")
    assert edge.row_of("full_scale") == ("fullscale", 180, None)
    rows = [("full_scale", "tt cm_offset=0.01", 190.0), ("full_scale", "ff_hot cm_offset=0.01", 179.5),
            ("endpoint_nl", "tt cm_offset=0.01", 2.0), ("endpoint_nl", "ff_hot cm_offset=0.01", 0.5)]
    path = values_csv(tmp_path / "values.csv", rows)
    assert edge.worst(path, "full_scale", ["tt", "ff_hot"], 180, None) == (179.5, "ff_hot", False)
    assert edge.worst(path, "endpoint_nl", ["tt", "ff_hot"], None, 6.0) == (2.0, "tt", True)
    with pytest.raises(SystemExit, match="not at every one"):
        edge.worst(path, "full_scale", ["tt", "ss_hot", "ff_hot"], 180, None)

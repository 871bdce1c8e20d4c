import pytest

from yarrin.crossings import TableError, read_values, table

CORNERS = [{"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs"},
           {"name": "ff_cold", "process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs"}]
ROWS = {"gain": (55, None, ""), "settle": (None, 80, "")}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_table_marks_each_miss_on_either_side(tmp_path):
    values = read_values(write(tmp_path / "v.csv", ["gain,ss_cold_bcs,56.2,dB,schematic", "gain,ff_cold,54.9,dB,schematic",
                                                    "settle,ss_cold_bcs,81,ns,schematic", "settle,ff_cold,40,ns,schematic"]))
    text, misses = table(values, ROWS, CORNERS, "a run")
    assert misses == ["gain at ff_cold (54.9 dB)", "settle at ss_cold_bcs (81 ns)"]
    assert "| `gain` | at least 55 | dB | 56.2 | 54.9* |" in text
    assert "| `settle` | at most 80 | ns | 81* | 40 |" in text


def test_table_says_where_a_row_was_not_run(tmp_path):
    values = read_values(write(tmp_path / "v.csv", ["gain,ss_cold_bcs,56.2,dB,schematic"]))
    text, misses = table(values, ROWS, CORNERS, "a run")
    assert misses == [] and "| 56.2 | not run |" in text


def test_missing_garbled_and_unknown_inputs_fail(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_values(tmp_path / "none.csv")
    with pytest.raises(TableError, match="reads"):
        read_values(write(tmp_path / "v.csv", ["gain,ss_cold_bcs,x,dB,schematic"]))
    (tmp_path / "w.csv").write_text("a,b\n1,2\n")
    with pytest.raises(TableError, match="columns"):
        read_values(tmp_path / "w.csv")
    with pytest.raises(TableError, match="no value"):
        read_values(write(tmp_path / "e.csv", []))
    values = read_values(write(tmp_path / "u.csv", ["phase,ff_cold,61,deg,schematic"]))
    with pytest.raises(TableError, match="in no configuration"):
        table(values, ROWS, CORNERS, "a run")

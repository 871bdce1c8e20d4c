import pytest

from yarrin.crossings import TableError, read_runs, table

CORNERS = [{"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs"},
           {"name": "ff_cold", "process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs"}]
ROWS = {"gain": (55, None, "", "loop.dc_gain_db", "dB"), "settle": (None, 80, "", "settle.settle_ns", "ns")}
FIGURES = {"gain": ("loop", "dc_gain_db", "dB"), "settle": ("settle", "settle_ns", "ns")}


def log(folder, bench, corner, name, text):
    path = folder / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_table_marks_each_miss_on_either_side(tmp_path):
    log(tmp_path, "loop", "ss_cold_bcs", "run.log", "op fine\ndc_gain_db = 56.2\n")
    log(tmp_path, "loop", "ff_cold", "run.log", "dc_gain_db = 54.9\n")
    log(tmp_path, "settle", "ss_cold_bcs", "post.log", "settle_ns = 81\n")
    log(tmp_path, "settle", "ff_cold", "post.log", "settle_ns = 40\n")
    values = read_runs(tmp_path, FIGURES, ["ss_cold_bcs", "ff_cold"])
    text, misses = table(values, ROWS, CORNERS, "a run")
    assert misses == ["gain at ff_cold (54.9 dB)", "settle at ss_cold_bcs (81 ns)"]
    assert "| `gain` | at least 55 | dB | 56.2 | 54.9* |" in text
    assert "| `settle` | at most 80 | ns | 81* | 40 |" in text


def test_table_says_where_a_run_gave_no_value(tmp_path):
    log(tmp_path, "loop", "ss_cold_bcs", "run.log", "dc_gain_db = 56.2\n")
    log(tmp_path, "loop", "ff_cold", "run.log", "operating point check failed, no figures\n")
    values = read_runs(tmp_path, {"gain": FIGURES["gain"]}, ["ss_cold_bcs", "ff_cold"])
    text, misses = table(values, {"gain": ROWS["gain"]}, CORNERS, "a run")
    assert misses == ["gain at ff_cold (no value)"] and "| 56.2 | no value |" in text


def test_missing_garbled_and_unknown_inputs_fail(tmp_path):
    with pytest.raises(TableError, match="missing"):
        read_runs(tmp_path / "none", FIGURES, ["ff_cold"])
    log(tmp_path, "loop", "ff_cold", "run.log", "dc_gain_db = x\n")
    with pytest.raises(TableError, match="reads"):
        read_runs(tmp_path, FIGURES, ["ff_cold"])
    with pytest.raises(TableError, match="in no configuration"):
        table({("phase", "ff_cold"): (61, "deg", "")}, ROWS, CORNERS, "a run")

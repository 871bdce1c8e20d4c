import shutil
from pathlib import Path

import numpy as np
import pytest

from yarrin import gmid

CASES = Path(__file__).parent / "cases"


def test_lookup_interpolates_on_the_falling_side():
    table = gmid.read_table(CASES / "gmid_small.csv")
    point = gmid.lookup(table, 1.0, 17.5)
    assert point["vgs"] == pytest.approx(0.35)
    assert point["id_per_um"] == pytest.approx(3e-7)
    assert point["gm_gds"] == pytest.approx(35)

    # the rising part below the peak (28 at 0 V) must not be picked
    assert gmid.lookup(table, 1.0, 28)["vgs"] == pytest.approx(0.14)


def test_lookup_keeps_lengths_apart():
    table = gmid.read_table(CASES / "gmid_small.csv")
    assert gmid.lookup(table, 0.13, 16)["id_per_um"] == pytest.approx(2.5e-6)


def test_lookup_refuses_targets_outside_the_sweep():
    table = gmid.read_table(CASES / "gmid_small.csv")
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 1.0, 31)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 1.0, 5)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 0.5, 15)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_table(CASES / "gmid_garbled.csv")
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "absent.csv")
    header_only = tmp_path / "short.csv"
    header_only.write_text(",".join(gmid.COLUMNS) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(header_only)


def test_garbled_simulator_output_fails(tmp_path):
    output = tmp_path / "nmos_tt.out"
    output.write_text("v-sweep i(Vd1)\n0 1e-9\n0.01 nan\n")
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(output, "nmos", 2)


@pytest.mark.ngspice
def test_weak_inversion_gm_id_at_tt(tmp_path):
    # fails rather than skips without ngspice, because generate() raises
    path = gmid.generate("nmos", "tt", tmp_path)
    table = gmid.read_table(path)
    rows = (table["l_um"] == 1.0) & np.isclose(table["vgs"], 0.1)
    assert 20 < table["gm_id"][rows][0] < 35
    assert shutil.which("ngspice")

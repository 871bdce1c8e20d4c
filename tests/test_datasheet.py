import re

import pytest

from yarrin import datasheet

SELECTION = open(datasheet.ROOT / "doc" / "coefficients.md").read()


def test_largest_stable_input_of_the_ideal_loop_is_the_selections(tmp_path):
    # The selection bisects 4096-cycle runs of the ideal loop from reset against the OTA's range.
    found = re.search(r"keeps both swings within \+/-([\d.]+) V is ([\d.]+) of full scale", SELECTION)
    range_v, bound = float(found[1]), float(found[2])
    fraction = datasheet.largest_stable_input(tmp_path, ".CIRCUIT_EFFECTS(0)", range_v)
    assert fraction == pytest.approx(bound, abs=2e-3)
    # a narrower range leaves less room
    assert datasheet.largest_stable_input(tmp_path, ".CIRCUIT_EFFECTS(0)", 0.8 * range_v) < bound - 0.05


def test_overload_recovers_with_clipping_and_not_without(tmp_path, capsys):
    datasheet.overload_recovery(tmp_path / "clipped", ".RANGE1_V(0.5),.RANGE2_V(0.5)")
    cycles = int(re.search(r"overload_recovery_cycles = (\d+)", capsys.readouterr().out)[1])
    assert 1 <= cycles < 1000
    with pytest.raises(datasheet.DatasheetError, match="not recovered"):
        datasheet.overload_recovery(tmp_path / "ideal", ".CIRCUIT_EFFECTS(0)")


def test_worst_corner_is_the_lowest_sndr():
    rows = [{"row": "sndr", "where": "tt", "value": "81.5"}, {"row": "sndr", "where": "ss_hot", "value": "79.9"},
            {"row": "sndr", "where": "ff_hot", "value": "80.2"}, {"row": "dc_mean", "where": "tt", "value": "0.1"}]
    assert datasheet.worst_corner(rows) == "ss_hot"
    assert datasheet.worst_corner(list(reversed(rows))) == "ss_hot"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_corner([{"row": "dc_mean", "where": "tt", "value": "0.25"}])


def test_rejection_curves_at_balance_and_the_peaks(tmp_path):
    log = tmp_path / "run.log"
    states = [0, -0.0575, 0.0575, -0.23, 0.23]
    log.write_text("\n".join(f"rejection curve psrr{k + 1 + 5 * p}.txt is {phase} at {state:g} V"
                             for p, phase in enumerate(("phi1", "phi2")) for k, state in enumerate(states)))
    assert datasheet.rejection_curves(log) == {
        1: "phi1, v1 = 0", 4: "phi1, v1 = -230 mV", 5: "phi1, v1 = +230 mV",
        6: "phi2, v1 = 0", 9: "phi2, v1 = -230 mV", 10: "phi2, v1 = +230 mV"}
    log.write_text("psrr_db = 61\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rejection_curves(log)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rejection_curves(tmp_path / "none.log")

import math
from pathlib import Path

import numpy as np
import pytest

from yarrin import coefficients as co
from yarrin.ota_range import RangeError, ranges_from_run, read_range, write_range

ROOT = Path(__file__).resolve().parent.parent
SET_1 = co.CANDIDATES["1"]

# STF column of Table 5.2 of "Implementation and Performance Evaluation of
# Sigma-Delta Modulators" (Saglamdemir, 2007)
PUBLISHED_STF = {
    "standard": 16.2, "1": 17.7, "2": 15.8, "3": 15.4, "5": 27.7, "6": 17.7,
    "7": 27.7, "8": 41.8, "9": 41.8, "10": 23.8, "11": 66.2, "12": 16.6,
}
PUBLISHED_STF_SET_4 = 22.6


@pytest.fixture(scope="module")
def selection():
    return co.select()


@pytest.fixture(scope="module")
def chosen(selection):
    return selection[1]


# Transfer functions

@pytest.mark.parametrize("name", sorted(co.CANDIDATES))
def test_ntf_is_four_at_half_the_clock(name):
    gains = co.check_transfer(co.CANDIDATES[name])
    assert abs(co.ntf(gains, -1.0)) == pytest.approx(4.0, abs=1e-9)
    assert abs(co.ntf(gains, 1.0)) == pytest.approx(0.0, abs=1e-9)
    assert abs(co.stf(gains, np.exp(0.3j))) == pytest.approx(1.0, abs=1e-9)


def test_wrong_ntf_is_rejected():
    gains = dict(SET_1, g15=-1.01)
    with pytest.raises(co.TransferError, match="NTF"):
        co.check_transfer(gains)


def test_wrong_stf_with_right_ntf_is_rejected():
    # g1 reaches only the STF numerator
    gains = dict(co.CANDIDATES["standard"], g1=1.5)
    assert abs(co.ntf(gains, -1.0)) == pytest.approx(4.0)
    with pytest.raises(co.TransferError, match="STF"):
        co.check_transfer(gains)


def test_singular_loop_is_rejected():
    with pytest.raises(co.TransferError):
        co.check_transfer({"g9": 1, "g10": -1})


def test_state_scaling_keeps_transfer_and_sensitivity():
    # v1 scaled by 0.5: paths into the first integrator halve, paths out of it double
    scaled = {"g1": 0.5, "g4": 2, "g9": 1, "g12": 2, "g13": 0.5}
    co.check_transfer(scaled)
    assert co.sensitivity(scaled).total == pytest.approx(co.sensitivity(co.CANDIDATES["standard"]).total)


# Gain lists

@pytest.mark.parametrize("gains, reason", [
    ([1.0] * 14, "holds 15 values, this one holds 14"),
    ([1.0] * 16, "holds 15 values, this one holds 16"),
    ({"g1": 1, "g16": 1}, "unknown path 'g16'"),
    ({"gain1": 1}, "unknown path 'gain1'"),
    ({"g1": "1"}, "g1: '1' is not a real number"),
    ({"g1": None}, "g1: None is not a real number"),
    ({"g1": True}, "g1: True is not a real number"),
    ([1.0] * 14 + [complex(1, 1)], "g15: .* is not a real number"),
    ({"g4": math.nan}, "g4: nan is not finite"),
    ([math.nan] + [0.0] * 14, "g1: nan is not finite"),
    ({"g9": math.inf}, "g9: inf is not finite"),
    ("g1=1", "mapping or a sequence"),
    (3.0, "mapping or a sequence"),
])
def test_malformed_gain_list_fails_with_reason(gains, reason):
    with pytest.raises(co.GainListError, match=reason) as caught:
        co.check_transfer(gains)
    assert isinstance(caught.value, ValueError)


def test_gain_list_as_sequence_matches_mapping():
    sequence = [SET_1.get(name, 0) for name in co.PATHS]
    assert np.array_equal(co.parse_gains(sequence), co.parse_gains(SET_1))


# Sensitivity

@pytest.mark.parametrize("name", sorted(PUBLISHED_STF))
def test_published_stf_sensitivity(name):
    assert co.sensitivity(co.CANDIDATES[name], "stf").total == pytest.approx(PUBLISHED_STF[name], abs=0.15)


@pytest.mark.xfail(strict=True, reason="the published set-4 row matches neither the exact figure (14.5) "
                                       "nor the thesis-code form for its listed gains")
def test_published_stf_sensitivity_set_4():
    assert co.sensitivity(co.CANDIDATES["4"], "stf").total == pytest.approx(PUBLISHED_STF_SET_4, abs=0.15)


def test_sensitivity_is_g_times_derivative_of_squared_ntf():
    w = np.linspace(-3, 3, 7)
    z = np.exp(1j * w)
    values = co.parse_gains(co.CANDIDATES["3"])
    q = co.semi_relative_sensitivity(values, "ntf", w)
    step = 1e-6
    for k in (1, 3, 11, 14):
        up, down = values.copy(), values.copy()
        up[k - 1] += step
        down[k - 1] -= step
        slope = (abs(co.ntf(up, z)) ** 2 - abs(co.ntf(down, z)) ** 2) / (2 * step)
        assert np.allclose(q[k - 1], values[k - 1] * slope, atol=1e-6)
    assert np.all(q[[1, 4, 5, 6, 7, 9, 14]] == 0)


def test_exact_ntf_sensitivity_ranks_sets_1_and_6_lowest():
    totals = {name: co.sensitivity(gains).total for name, gains in co.CANDIDATES.items()}
    assert totals["1"] == pytest.approx(totals["6"], rel=1e-9)
    assert all(totals["1"] < value for name, value in totals.items() if name not in ("1", "6"))


def test_sensitivity_refuses_garbled_input():
    with pytest.raises(co.GainListError):
        co.sensitivity({"g1": math.nan})
    with pytest.raises(co.MeasurementError):
        co.semi_relative_sensitivity(SET_1, "ntf", [0.1, math.nan])
    with pytest.raises(co.CoefficientError):
        co.semi_relative_sensitivity(SET_1, "loop")


# Choice

def _candidate(name, total, error_gain=1.0, kept=True):
    return co.Candidate(name, {}, ntf_sensitivity=total, error_gain=error_gain, kept=kept)


def test_choice_takes_lowest_sensitivity_in_both_orders():
    candidates = [_candidate("a", 120.0), _candidate("b", 104.0), _candidate("c", 90.0, kept=False)]
    assert co.choose(candidates).name == "b"
    assert co.choose(candidates[::-1]).name == "b"


def test_tie_goes_to_unshaped_first_integrator_in_both_orders():
    candidates = [_candidate("x", 104.0, error_gain=0.0), _candidate("y", 104.0, error_gain=1.0)]
    assert co.choose(candidates).name == "y"
    assert co.choose(candidates[::-1]).name == "y"


def test_published_sets_choose_set_1_in_both_orders(selection):
    evaluated, chosen = selection
    assert chosen.name == "1"
    assert co.choose(evaluated[::-1]).name == "1"
    pair = [c for c in evaluated if c.name in ("1", "6")]
    assert co.choose(pair).name == co.choose(pair[::-1]).name == "1"


def test_choice_refuses_garbled_candidates():
    with pytest.raises(co.CoefficientError):
        co.choose([_candidate("a", 100.0, kept=False)])
    with pytest.raises(co.MeasurementError):
        co.choose([_candidate("a", math.nan)])


def test_error_gain_tells_sets_1_and_6_apart():
    assert co.error_gain_at_dc(co.CANDIDATES["1"]) == pytest.approx(1.0)
    assert co.error_gain_at_dc(co.CANDIDATES["6"]) == pytest.approx(0.0, abs=1e-12)


# Clocked loop and measurements

def test_realised_loop_gives_quarter_scale_mean(chosen):
    inputs = np.full(256, 0.25 * co.VREF)
    run = co.run_loop(chosen.realisation.loop, inputs)
    assert co.bitstream_mean(run.bits, 56, 200) == pytest.approx(0.25, abs=0.01)
    negative = co.run_loop(chosen.realisation.loop, -inputs)
    assert co.bitstream_mean(negative.bits, 56, 200) == pytest.approx(-0.25, abs=0.01)


def test_added_loop_delay_is_rejected(chosen):
    assert co.verify_schedule(chosen.realisation, 0) == pytest.approx(0.25, abs=0.01)
    with pytest.raises(co.ScheduleError):
        co.verify_schedule(chosen.realisation, 1)
    for delay in (-1, 0.5, True):
        with pytest.raises(co.ScheduleError):
            co.run_loop(chosen.realisation.loop, [0.0] * 8, delay)


def test_bitstream_mean_known_answer_and_garbled_input():
    bits = np.array([1, -1] * 28 + [1, 1, 1, -1] * 50)
    assert co.bitstream_mean(bits) == pytest.approx(0.5)
    assert co.bitstream_mean(-bits) == pytest.approx(-0.5)
    for garbled in (np.zeros(256), [1, -1, 2] * 90, [1, -1] * 100, ["1"] * 256, [math.nan] * 256):
        with pytest.raises(co.MeasurementError):
            co.bitstream_mean(garbled)


def test_peak_and_worst_in_both_orders():
    assert co.peak([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    swings = {"tone": (0.39, 0.20), "dc": (0.25, 0.37)}
    assert co.worst(swings) == (0.39, 0.37)
    assert co.worst(dict(reversed(list(swings.items())))) == (0.39, 0.37)
    for garbled in ([], [0.1, math.nan], [[0.1, 0.2]]):
        with pytest.raises(co.MeasurementError):
            co.peak(garbled)
    with pytest.raises(co.MeasurementError):
        co.worst({"tone": (0.3, math.nan)})
    with pytest.raises(co.MeasurementError):
        co.worst({})


def test_garbled_loop_input_fails(chosen):
    for garbled in ([], [0.1, math.nan], "0.1", [[0.1]]):
        with pytest.raises(co.MeasurementError):
            co.run_loop(chosen.realisation.loop, garbled)
    broken = co.Loop((math.nan, 0, 0.2, -0.2), (0.8, 0, -0.2, -0.2), (1, 1, 0))
    with pytest.raises(co.MeasurementError):
        co.largest_dc_input(broken)


def test_swings_of_chosen_set_are_scaled_and_in_range(chosen):
    first, second = co.worst(chosen.realised_swings)
    assert 0.85 * co.SWING_TARGET <= first <= co.OTA_RANGE
    assert 0.85 * co.SWING_TARGET <= second <= co.OTA_RANGE
    ideal = co.ideal_loop(SET_1)
    a, b = (co.SWING_TARGET / x for x in co.worst(co.peak_swings(ideal)))
    assert co.worst(co.peak_swings(co.scaled_loop(ideal, a, b))) == pytest.approx((co.SWING_TARGET,) * 2)


def test_selection_scales_to_the_smallest_simulated_range():
    simulated = read_range()
    assert co.OTA_RANGE == simulated.volts == min(simulated.corners.values())
    assert co.SWING_TARGET == pytest.approx(0.8 * simulated.volts)


def test_largest_dc_input_known_answer(chosen):
    largest = co.largest_dc_input(chosen.realisation.loop)
    assert 0.5 < largest < 1.0
    below = co.run_loop(chosen.realisation.loop, np.full(co.DC_CYCLES, largest * co.VREF))
    above = co.run_loop(chosen.realisation.loop, np.full(co.DC_CYCLES, (largest + 0.01) * co.VREF))
    above_negative = co.run_loop(chosen.realisation.loop, np.full(co.DC_CYCLES, -(largest + 0.01) * co.VREF))
    assert max(co.peak(below.first), co.peak(below.second)) <= co.OTA_RANGE
    assert max(co.peak(r.first) for r in (above, above_negative)) > co.OTA_RANGE or \
        max(co.peak(r.second) for r in (above, above_negative)) > co.OTA_RANGE


# Capacitors

def test_rounding_known_answers_and_limits():
    assert co.round_ratios({"x": 0.25}) == (4, {"x": 1})
    assert co.round_ratios({"x": 7 / 31, "y": 14 / 31}) == (31, {"x": 7, "y": 14})
    with pytest.raises(co.RealisationError):
        co.round_ratios({"x": 40.0})
    with pytest.raises(co.RealisationError):
        co.round_ratios({"x": math.nan})
    assert co.round_weights({"v1": 0.9, "v2": 1.1}) == {"v1": 9, "v2": 11}
    assert co.round_weights({"v2": 1.1, "v1": 0.9}) == {"v1": 9, "v2": 11}


def test_chosen_capacitors_obey_unit_rules(chosen):
    capacitors = {c.name: c for c in chosen.realisation.capacitors}
    assert set(capacitors) == set(co.ARRAY_NAMES)
    for capacitor in capacitors.values():
        most = co.FIRST_PER_SIDE if capacitor.block == "first" else 32
        assert 1 <= capacitor.units <= most
        assert capacitor.side_um >= 7.0
    assert capacitors["CS1"].units == co.CS1_UNITS
    assert 2 * (capacitors["CS1"].units + capacitors["CF1"].units) + 1 <= co.FIRST_ARRAY_SIDE ** 2
    assert capacitors["CS1"].farad == pytest.approx(1.5e-12, rel=0.005)
    assert capacitors["CS1"].side_um == capacitors["CF1"].side_um
    assert capacitors["C4"].side_um == capacitors["C5"].side_um == capacitors["CF2"].side_um
    assert capacitors["CV1"].side_um == capacitors["CV2"].side_um == 7.0
    for capacitor in capacitors.values():
        if capacitor.source != "feedback":
            assert capacitor.realised == pytest.approx(capacitor.target, rel=0.01)


def test_capacitor_array_reader_refuses_garbled_netlists():
    good = "XC4P1 a b cap_cmim w=7u l=7u\nXC4P2 a b cap_cmim\n+ w=7u l=7u\nXC4M1 c d cap_cmim l=7u w=7e-6\n"
    assert co.capacitor_arrays(good) == {"C4": {"P": 2, "M": 1, "sides": {(7.0, 7.0)}}}
    for garbled in ("XC4P1 a b cap_cmim w=7u\n",
                    "XC4P1 a b rsil w=7u l=7u\n",
                    "XC4P1 a b cap_cmim w=7x l=7u\n",
                    "XC4P1 a b cap_cmim w=7u l=7u\nXC4P1 a b cap_cmim w=7u l=7u\n",
                    "XC4P2 a b cap_cmim w=7u l=7u\n"):
        with pytest.raises(co.MeasurementError):
            co.capacitor_arrays(garbled)


NETLISTS = {
    "yarrin_int1_sc.spice": ("CS1", "CF1"),
    "yarrin_int2_sc.spice": ("C4", "C5", "CF2"),
    "yarrin_comp.spice": ("CV1", "CV2"),
}


@pytest.mark.parametrize("netlist", sorted(NETLISTS))
def test_spice_capacitors_match_table(netlist, chosen):
    path = ROOT / "spice" / netlist
    assert path.exists(), f"{path} is missing"
    arrays = co.capacitor_arrays(path.read_text())
    table = {c.name: c for c in chosen.realisation.capacitors}
    assert set(arrays) == set(NETLISTS[netlist])
    for name in NETLISTS[netlist]:
        entry = arrays[name]
        assert (entry["P"], entry["M"]) == (table[name].units, table[name].units), name
        assert entry["sides"] == {(table[name].side_um, table[name].side_um)}, name


def test_generated_document_is_current(selection):
    evaluated, chosen = selection
    text = co.report(evaluated, chosen)
    assert text == co.report(evaluated, co.choose(evaluated[::-1]))
    assert (ROOT / "doc" / "coefficients.md").read_text() == text


def test_rejection_bench_reads_the_peak_swing(chosen):
    deck = (ROOT / "benches" / "ota1_psrr.sp").read_text()
    peaks = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("set peak =")]
    assert len(peaks) == 1, "the rejection bench must set its peak once"
    first, _ = co.worst(chosen.realised_swings)
    assert peaks[0] == pytest.approx(math.ceil(first * 1000) / 1000, abs=1e-9)
    fractions = [line for line in deck.splitlines() if line.startswith("set fractions")]
    assert fractions == ["set fractions = ( 0 -0.25 0.25 -0.5 0.5 -0.75 0.75 -1 1 )"]


# The OTA's range

def test_range_file_gives_the_smallest_corner_in_either_order(tmp_path):
    rows = {"tt": 0.485, "ss_hot": 0.285, "ff_hot": 0.45}
    for order in (list(rows.items()), list(reversed(rows.items()))):
        result = write_range(dict(order), tmp_path / "range.csv", source="a test")
        assert (result.volts, result.corner) == (0.285, "ss_hot")
        assert result.corners == rows


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "corner,volts\ntt,0.4\n",
    "corner,range_v\n",
    "corner,range_v\ntt,wide\n",
    "corner,range_v\ntt,0.4,extra\n",
    "corner,range_v\ntt,0.4\ntt,0.3\n",
    "corner,range_v\ntt,-0.1\n",
    "corner,range_v\ntt,nan\n",
    "corner,range_v\ntt,0.7\n",
])
def test_garbled_range_file_fails(tmp_path, text):
    path = tmp_path / "range.csv"
    path.write_text(text)
    with pytest.raises(RangeError):
        read_range(path)
    with pytest.raises(RangeError):
        read_range(tmp_path / "missing.csv")


def _range_log(folder, corner, text):
    log = folder / "ota1_psrr" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_ranges_are_read_from_each_corner_log(tmp_path):
    _range_log(tmp_path, "ss_hot", "range_phi1 with sign 1: first state out of saturation 0.29 V\n"
                                   "sat_range_v = 0.285\npsrr_db = 61.3\n")
    _range_log(tmp_path, "tt", "sat_range_v = 0.485\n")
    assert ranges_from_run(tmp_path) == {"ss_hot": 0.285, "tt": 0.485}


@pytest.mark.parametrize("text", ["psrr_db = 61.3\n", "sat_range_v = 0.3\nsat_range_v = 0.3\n",
                                  "sat_range_v = about 0.3\n"])
def test_a_run_without_one_range_figure_fails(tmp_path, text):
    _range_log(tmp_path, "tt", "sat_range_v = 0.485\n")
    _range_log(tmp_path, "ss_hot", text)
    with pytest.raises(RangeError):
        ranges_from_run(tmp_path)
    with pytest.raises(RangeError):
        ranges_from_run(tmp_path / "nothing")

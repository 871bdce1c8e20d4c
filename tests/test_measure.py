import numpy as np
import pytest

from yarrin.measure import RecordError, bit_mean, crossings, first_integrator_gain, read_wrdata, settle_time

PERIOD = 195.3125e-9


def clock(cycles, points=40):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, np.where((t % PERIOD) < PERIOD / 2, 1.2, 0.0)


def test_crossings_find_each_edge_and_its_direction():
    t, v = clock(10)
    rising, falling = crossings(t, v, 0.6, +1), crossings(t, v, 0.6, -1)
    assert len(rising) == 9 and len(falling) == 10
    assert np.all(falling[:9] < rising)


def test_bit_mean_of_a_known_pattern():
    t = np.linspace(0, 400 * PERIOD, 400 * 40 + 1)
    edges = np.arange(1, 399) * PERIOD
    # bit k is held from the middle of cycle k-1 to the middle of cycle k: one in four is low
    index = np.floor(t / PERIOD + 0.5).astype(int)
    dout = np.where(index % 4 == 0, 0.0, 1.2)
    assert bit_mean(edges, t, dout, 1.2, 3, 200) == pytest.approx(0.5)
    assert bit_mean(edges, t, 1.2 - dout, 1.2, 3, 200) == pytest.approx(-0.5)


def test_bit_mean_refuses_a_short_record_and_a_middle_level():
    t = np.linspace(0, 10 * PERIOD, 401)
    edges = np.arange(1, 10) * PERIOD
    with pytest.raises(RecordError, match="clock edges"):
        bit_mean(edges, t, np.full_like(t, 1.2), 1.2, 0, 200)
    with pytest.raises(RecordError, match="between levels"):
        bit_mean(edges, t, np.full_like(t, 0.6), 1.2, 0, 5)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-9, 20001)
    tau = 5e-9
    v = 0.3 * (1 - np.exp(-t / tau))
    # 0.1% of the step is reached after tau * ln(1000), measured against the end value
    expected = -tau * np.log(1e-3 + np.exp(-100e-9 / tau))
    assert settle_time(t, v, 0.0, 100e-9, 1e-3) == pytest.approx(expected, rel=0.01)
    assert settle_time(t, -v, 0.0, 100e-9, 1e-3) == pytest.approx(expected, rel=0.01)
    # a twice slower edge takes twice as long
    slow = 0.3 * (1 - np.exp(-t / (2 * tau)))
    assert settle_time(t, slow, 0.0, 100e-9, 1e-3) > 1.9 * expected


def test_settle_time_refuses_a_flat_or_unsettled_signal():
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(RecordError, match="too small"):
        settle_time(t, np.zeros_like(t), 0.0, 100e-9, 1e-3)
    with pytest.raises(RecordError, match="too few"):
        settle_time(t, t, 0.0, 1e-12, 1e-3)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_wrdata(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(RecordError, match="garbled"):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(RecordError, match="columns"):
        read_wrdata(short, ["a", "b", "c"])
    good = read_wrdata(short, ["a", "b"])
    assert good["b"][1][0] == 2


def _settle_record(path, tau, kick):
    """phi2 from 100 to 190 ns after a reset release at 50 ns; v1 settles by tau and kicks mid-way down the falling edge."""
    t = np.linspace(0, 300e-9, 30001)
    p2 = np.interp(t, [0, 100e-9, 100.5e-9, 189.5e-9, 190e-9, 300e-9], [0, 0, 1.2, 1.2, 0, 0])
    rst = np.interp(t, [0, 50e-9, 50.5e-9, 300e-9], [1.2, 1.2, 0, 0])
    step = -2 * 0.6 * first_integrator_gain()
    v1 = np.where(t > 100e-9, step * (1 - np.exp(-(t - 100e-9) / tau)), 0.0)
    v1 = v1 + np.where(t > 189.75e-9, kick, 0.0)
    np.savetxt(path / "settle.txt", np.column_stack([t, p2, t, v1, t, rst]))


def test_settle_figure_ignores_the_closing_edge(tmp_path):
    from yarrin.measure import settle
    tau = 6e-9
    _settle_record(tmp_path, tau, kick=0.4e-3)
    figures = settle(tmp_path, 1.2, 0.6)
    assert figures["settle_ns"] == pytest.approx(tau * np.log(1e3) * 1e9, rel=0.03)
    # the step counts from phi2 at VDD/2, a quarter of a nanosecond into the edge
    assert figures["step_mv"] == pytest.approx(-1.2e3 * first_integrator_gain() * np.exp(-0.25e-9 / tau), rel=0.01)
    _settle_record(tmp_path, 2 * tau, kick=0.0)
    assert settle(tmp_path, 1.2, 0.6)["settle_ns"] > 1.8 * figures["settle_ns"]


def test_settle_figure_needs_one_release(tmp_path):
    from yarrin.measure import settle
    t = np.linspace(0, 100e-9, 101)
    flat = np.zeros_like(t)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([t, flat, t, flat, t, flat]))
    with pytest.raises(RecordError, match="reset fell 0 times"):
        settle(tmp_path, 1.2, 0.6)


def test_settle_figure_refuses_a_step_of_the_wrong_size(tmp_path):
    from yarrin.measure import first_integrator_gain, settle
    assert first_integrator_gain() == pytest.approx(7 / 53)
    _settle_record(tmp_path, 6e-9, kick=0.0)
    with pytest.raises(RecordError, match="stepped"):
        settle(tmp_path, 1.2, 1.2)
    with pytest.raises(RecordError, match="stepped"):
        settle(tmp_path, 1.2, 0.3)


def _modulator_record(path, skip_decision=None):
    """A clean run: EN at 0.5 us, VALID after 84 cycles, DOUT = +1 on three of four edges."""
    period = 195.3125e-9
    t = np.arange(0, 0.5e-6 + 290 * period, 0.5e-9)
    phase = ((t - period / 4) % period) / period
    clk = np.where(phase < 0.5, 1.2, 0.0)
    en = np.where(t > 0.5e-6, 1.2, 0.0)
    valid = np.where(t > 0.5e-6 + 84 * period, 1.2, 0.0)
    rst = np.where((t > 0.5e-6) & (t < 0.5e-6 + 28 * period), 1.2, 0.0)
    cycle = np.floor((t - period / 4 - period / 2) / period)
    dout = np.where(cycle % 4 == 3, 0.0, 1.2)
    p2d = np.where((phase > 0.52) & (phase < 0.98), 1.2, 0.0)
    done = np.where((phase > 0.50) & (phase < 0.99), 1.2, 0.0)
    if skip_decision is not None:
        done = np.where(np.abs(t - skip_decision) < 50e-9, 0.0, done)
    idd = np.full_like(t, 400e-6)
    ibias = np.full_like(t, 5e-6)
    columns = [clk, en, valid, dout, idd, p2d, done, rst, ibias]
    np.savetxt(path / "modulator.txt", np.column_stack([c for v in columns for c in (t, v)]))
    return period


def test_modulator_figures_of_a_known_record(tmp_path):
    from yarrin.measure import modulator
    period = _modulator_record(tmp_path)
    figures = modulator(tmp_path, 1.2)
    assert figures["mean"] == pytest.approx(0.5, abs=0.011)
    assert figures["wake_us"] == pytest.approx(84 * period * 1e6, rel=0.01)
    assert figures["power_mw"] == pytest.approx(0.48, rel=0.01)
    # edges sit on the 0.5 ns grid of the record
    assert figures["bit_margin_ns"] == pytest.approx(0.02 * period * 1e9, abs=0.6)
    assert figures["dout_hold_ns"] == pytest.approx(period / 2 * 1e9, abs=1)


def test_modulator_counts_a_decision_that_did_not_hold(tmp_path):
    from yarrin.measure import modulator
    period = _modulator_record(tmp_path)
    assert modulator(tmp_path, 1.2)["skipped_decisions"] == 0
    # DONE rises with phi2d but has fallen again late in phi2
    late = (np.ceil(0.5e-6 / period) + 150) * period + period / 4 + 0.85 * period
    _modulator_record(tmp_path, skip_decision=late)
    assert modulator(tmp_path, 1.2)["skipped_decisions"] == 1


def test_modulator_refuses_a_cycle_without_a_decision(tmp_path):
    from yarrin.measure import modulator
    period = _modulator_record(tmp_path)
    edge = (np.ceil(0.5e-6 / period) + 150) * period + period / 4 + 0.52 * period
    _modulator_record(tmp_path, skip_decision=edge)
    with pytest.raises(RecordError, match="no decision"):
        modulator(tmp_path, 1.2)


def _offset_record(path, name, first, vos, leak, cycles=24):
    """Phi2 ends every 195 ns after a release at 100 ns; v1 moves by g1 (vos - y vref) plus a leak term."""
    period = 195.3125e-9
    gain, vref = first_integrator_gain(), 0.6
    t = np.arange(0, 100e-9 + (cycles + 1) * period, 0.25e-9)
    phase = ((t - 100e-9) % period) / period
    p2 = np.where((t > 100e-9) & (phase > 0.5) & (phase < 0.95), 1.2, 0.0)
    rst = np.where(t < 100e-9, 1.2, 0.0)
    # v1 holds its value from each phi2 until the next one
    index = np.floor((t - 100e-9) / period - 0.5).astype(int)
    v1 = np.zeros_like(t)
    level = 0.0
    levels = []
    for k in range(cycles + 1):
        y = first if k % 2 == 0 else -first
        level += gain * (vos - y * vref) + leak * first
        levels.append(level)
    for k, value in enumerate(levels):
        v1[index == k] = value
    np.savetxt(path / name, np.column_stack([t, p2, t, v1, t, rst]))


def test_offset_of_a_known_drift_in_both_pattern_orders(tmp_path):
    from yarrin.measure import offset
    _offset_record(tmp_path, "offset_first_high.txt", +1, 1.5e-3, 20e-6)
    _offset_record(tmp_path, "offset_first_low.txt", -1, 1.5e-3, 20e-6)
    figures = offset(tmp_path, 1.2, 0.6)
    assert figures["offset_mv"] == pytest.approx(1.5, rel=0.02)
    assert figures["leak_mv"] == pytest.approx(20e-3 / first_integrator_gain(), rel=0.02)
    # a negative offset reads negative, and the leak alone averages out
    _offset_record(tmp_path, "offset_first_high.txt", +1, -0.7e-3, 0.0)
    _offset_record(tmp_path, "offset_first_low.txt", -1, -0.7e-3, 0.0)
    assert offset(tmp_path, 1.2, 0.6)["offset_mv"] == pytest.approx(-0.7, rel=0.02)
    _offset_record(tmp_path, "offset_first_high.txt", +1, 0.0, -30e-6)
    _offset_record(tmp_path, "offset_first_low.txt", -1, 0.0, -30e-6)
    assert offset(tmp_path, 1.2, 0.6)["offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_offset_refuses_missing_short_and_wrong_records(tmp_path):
    from yarrin.measure import offset
    _offset_record(tmp_path, "offset_first_high.txt", +1, 1e-3, 0.0)
    with pytest.raises(RecordError, match="missing"):
        offset(tmp_path, 1.2, 0.6)
    _offset_record(tmp_path, "offset_first_low.txt", -1, 1e-3, 0.0, cycles=8)
    with pytest.raises(RecordError, match="phi2 ends"):
        offset(tmp_path, 1.2, 0.6)
    _offset_record(tmp_path, "offset_first_low.txt", -1, 1e-3, 0.0)
    with pytest.raises(RecordError, match="stepped"):
        offset(tmp_path, 1.2, 1.2)
    with pytest.raises(RecordError, match="even"):
        offset(tmp_path, 1.2, 0.6, cycles=15)


def _psrr_record(path, name, direct, image, frequency, cycles=60):
    """Phi2 ends every period after a release at 100 ns, v1 alternating, with a tone and its image added."""
    period = 195.3125e-9
    t = np.arange(0, 100e-9 + (cycles + 1) * period, 0.25e-9)
    phase = ((t - 100e-9) % period) / period
    p2 = np.where((t > 100e-9) & (phase > 0.5) & (phase < 0.95), 1.2, 0.0)
    rst = np.where(t < 100e-9, 1.2, 0.0)
    index = np.floor((t - 100e-9) / period - 0.5).astype(int)
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    v1 = np.where(index >= 0, -0.07 + 0.07 * sign, 0.0)
    held = 100e-9 + (index + 0.95) * period
    v1 = v1 + direct * np.sin(2 * np.pi * frequency * held) + image * sign * np.cos(2 * np.pi * frequency * held)
    np.savetxt(path / name, np.column_stack([t, p2, t, v1, t, rst]))


def test_psrr_tran_reads_a_known_tone_and_image(tmp_path):
    from yarrin.measure import psrr_tran
    _psrr_record(tmp_path, "psrr_quiet.txt", 0, 0, 1e5)
    _psrr_record(tmp_path, "psrr_tone100k.txt", 50e-6, 0, 1e5)
    _psrr_record(tmp_path, "psrr_tone1meg.txt", 0, 5e-6, 1e6)
    figures = psrr_tran(tmp_path, 1.2)
    assert figures["tone_100khz_db"] == pytest.approx(60, abs=0.1)
    assert figures["image_100khz_db"] > 100
    assert figures["image_1mhz_db"] == pytest.approx(80, abs=0.1)
    assert figures["tone_1mhz_db"] > 100
    # a tone twice as large reads 6 dB less rejection
    _psrr_record(tmp_path, "psrr_tone100k.txt", 100e-6, 0, 1e5)
    assert psrr_tran(tmp_path, 1.2)["tone_100khz_db"] == pytest.approx(54, abs=0.1)


def test_psrr_tran_refuses_missing_and_short_runs(tmp_path):
    from yarrin.measure import psrr_tran
    _psrr_record(tmp_path, "psrr_quiet.txt", 0, 0, 1e5)
    _psrr_record(tmp_path, "psrr_tone100k.txt", 50e-6, 0, 1e5)
    with pytest.raises(RecordError, match="missing"):
        psrr_tran(tmp_path, 1.2)
    _psrr_record(tmp_path, "psrr_tone1meg.txt", 0, 5e-6, 1e6, cycles=30)
    with pytest.raises(RecordError, match="phi2 ends"):
        psrr_tran(tmp_path, 1.2)

import math
from pathlib import Path

import numpy as np
import pytest

from yarrin import model_bench, sndr
from yarrin.coefficients import Loop, run_loop

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.6


# Unit counts

def test_unit_counts_of_the_schematics():
    text = "\n".join((ROOT / "spice" / f"yarrin_{cell}.spice").read_text() for cell in ("int1_sc", "int2_sc", "comp"))
    counts, sizes = model_bench.unit_counts(text)
    assert counts == {"cs1": 7, "cf1": 53, "c4": 23, "c5": 3, "cf2": 29, "cv1": 15, "cv2": 19}
    assert sizes["cs1"] == pytest.approx(11.95 ** 2)
    assert sizes["c4"] == pytest.approx(49.0)


def extracted_like(cs1=7, cf1=31, sizes=(11.95, 11.95)):
    """Units named as an extraction names them, by their nets alone, with dummies and plates either way."""
    lines = [".subckt yarrin_int1_sc VDD VSS TOPP BOTP VGM OUTP"]
    lines += [f"X{k} VSS VSS cap_cmim l=11.95u w=11.95u" for k in range(4)]
    lines += [f"X{10 + k} botp topp cap_cmim l={sizes[k % 2]}u w=11.95u" for k in range(cs1)]
    lines += [f"X{40 + k} VGM OUTP cap_cmim l=11.95u w=11.95u" for k in range(cf1)]
    lines += [".ends", ".subckt yarrin_int2_sc t4p b4p t5p b5p vgm outp"]
    lines += [f"XC4P{k} t4p b4p cap_cmim w=7u l=7u" for k in range(22)]
    lines += [f"XC5P{k} t5p b5p cap_cmim w=7u l=7u" for k in range(5)]
    lines += [f"XCF2P{k} vgm outp cap_cmim w=7u l=7u" for k in range(27)]
    lines += [".ends", ".subckt yarrin_comp sump b1p b2p"]
    lines += [f"XCV1P{k} sump b1p cap_cmim w=7u l=7u" for k in range(9)]
    lines += [f"XCV2P{k} sump b2p cap_cmim w=7u l=7u" for k in range(11)]
    return "\n".join(lines + [".ends"])


def test_unit_counts_by_nets_in_an_extraction():
    counts, _ = model_bench.unit_counts(extracted_like(cs1=6, cf1=33))
    assert (counts["cs1"], counts["cf1"]) == (6, 33)
    assert (counts["cs1"], counts["cf1"]) != (counts["cf1"], counts["cs1"])


def test_unit_counts_of_merged_units():
    text = extracted_like(cs1=0, cf1=0).replace(".ends\n.subckt yarrin_int2_sc",
                                                "XM3 topp botp cap_cmim w=11.95u l=11.95u m=7\n"
                                                "XM2 VGM OUTP cap_cmim w=11.95u l=11.95u m=31\n"
                                                "XM9 VGM OUTP cap_cmim w=11.95u l=11.95u\n.ends\n.subckt yarrin_int2_sc", 1)
    counts, _ = model_bench.unit_counts(text)
    assert (counts["cs1"], counts["cf1"]) == (7, 32)


def test_unit_counts_of_the_merged_extraction():
    reduced = ROOT / "build" / "reduced" / "yarrin_int1_sc.spice"
    assert reduced.is_file(), "make layout builds the merged extraction"
    text = reduced.read_text() + "\n".join((ROOT / "spice" / f"yarrin_{cell}.spice").read_text() for cell in ("int2_sc", "comp"))
    counts, _ = model_bench.unit_counts(text)
    assert (counts["cs1"], counts["cf1"]) == (7, 53)


def test_unit_counts_refuse_unequal_units_and_a_missing_cell():
    with pytest.raises(model_bench.BenchError, match="differ in size"):
        model_bench.unit_counts(extracted_like(sizes=(11.95, 10.0)))
    with pytest.raises(model_bench.BenchError, match="no yarrin_comp"):
        model_bench.unit_counts(extracted_like().split(".subckt yarrin_comp")[0])
    with pytest.raises(model_bench.BenchError, match="no cs1 unit"):
        model_bench.unit_counts(extracted_like(cs1=0))


# Records of the block decks

def write_raw(path, names, rows):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = []
    for index, row in enumerate(rows):
        body.append(f" {index}\t{row[0]:.15e}")
        body += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(head + ["Values:"] + body) + "\n")


def test_read_raw_and_its_garbled_forms(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["frequency", "v(onoise_a)"], [[1.0, 2.0], [10.0, 3.0]])
    vectors = model_bench.read_raw(path)
    assert list(vectors["onoise_a"]) == [2.0, 3.0]
    path.write_text(path.read_text().replace("3.000000000000000e+00", "x"))
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_raw(path)
    write_raw(path, ["frequency", "v(onoise_a)"], [[1.0, 2.0]])
    path.write_text(path.read_text().replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(model_bench.BenchError, match="numbers for"):
        model_bench.read_raw(path)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_raw(tmp_path / "none.raw")


def test_power_law_integral_is_exact_for_power_laws():
    frequency = np.logspace(0, 6, 61)
    assert model_bench.power_law_integral(frequency, 4e-18 * np.ones_like(frequency)) == pytest.approx(4e-18 * (1e6 - 1))
    assert model_bench.power_law_integral(frequency, 2e-12 / frequency) == pytest.approx(2e-12 * math.log(1e6))
    assert model_bench.power_law_integral(frequency, 3e-30 * frequency ** 2) == pytest.approx(1e-30 * (1e18 - 1))


def test_ota_noise_reads_the_ota_alone_and_refers_it_to_the_input(tmp_path):
    frequency = np.logspace(0, 10, 101)
    white, flicker, corner, beta = 4e-17, 4e-12, 5e7, 0.8
    shaped = 1 / (1 + (frequency / corner) ** 2)
    # output densities: the pair's channel noise and gate current, and an off switch that must not count
    pair = np.sqrt((white + flicker / frequency) * shaped) / beta
    gate = 1e-9 / frequency
    switch = 1e-4 / frequency
    names = ["frequency", "onoise_n.xota.xr1.nsg13_lv_pmos", "onoise_n.xota.xr1.nsg13_lv_pmos_igs",
             "onoise_n.xota.xr1.nsg13_lv_pmos_flicker", "onoise_n.xsc.x24.nsg13_lv_nmos", "onoise_spectrum"]
    total = np.sqrt(pair ** 2 + gate ** 2)
    rows = np.column_stack([frequency, total, gate, pair, switch, np.sqrt(total ** 2 + switch ** 2)])
    write_raw(tmp_path / "noise.raw", names, rows)
    noise = model_bench.ota_noise(tmp_path, beta, 7e-12)
    assert noise["white_nv_rthz"] == pytest.approx(math.sqrt(white) * 1e9, rel=0.02)
    assert noise["flicker_v2"] == pytest.approx(flicker, rel=0.03)
    assert noise["flicker_corner_khz"] == pytest.approx(flicker / white / 1e3, rel=0.05)
    # a single pole samples white noise over pi/2 times its corner
    assert noise["sampled_rms_uv"] == pytest.approx(math.sqrt(white * math.pi / 2 * corner) * 1e6, rel=0.03)
    assert noise["gate_current_rms_uv"] > 0


def test_ota_noise_needs_the_ota(tmp_path):
    write_raw(tmp_path / "noise.raw", ["frequency", "onoise_n.xsc.x1.nsg13_lv_nmos"], [[1.0, 1e-9], [10.0, 1e-9]])
    with pytest.raises(model_bench.BenchError, match="no device of the OTA"):
        model_bench.ota_noise(tmp_path, 0.8, 7e-12)


def step_record(path, sign, slew=3e7, kick=0.25, final=0.27, tau=3e-9):
    """Output kicked against the step, then slewing back and settling."""
    time = np.arange(90e-9, 250e-9, 0.05e-9)
    value = np.zeros_like(time)
    after = time >= 100e-9
    elapsed = time[after] - 100e-9
    ramp = -kick + slew * np.maximum(elapsed - 1e-9, 0)
    knee = final - slew * tau
    settle = final - slew * tau * np.exp(-(np.maximum(elapsed - 1e-9, 0) - (knee + kick) / slew) / tau)
    shaped = np.where(ramp < knee, ramp, settle)
    shaped = np.where(elapsed < 1e-9, -kick * elapsed / 1e-9, shaped)
    value[after] = shaped
    np.savetxt(path, np.column_stack([time, sign * value]))


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_after_the_kick(tmp_path, sign):
    step_record(tmp_path / "step.txt", sign)
    assert model_bench.slew_rate(tmp_path / "step.txt") == pytest.approx(3e7, rel=0.02)


def test_slew_rate_refuses_a_missing_or_flat_record(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.slew_rate(tmp_path / "none.txt")
    time = np.arange(90e-9, 250e-9, 0.05e-9)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([time, 1e-3 * np.ones_like(time)]))
    with pytest.raises(model_bench.BenchError, match="stepped only"):
        model_bench.slew_rate(tmp_path / "flat.txt")


def test_output_range_from_a_known_transfer(tmp_path):
    vid = np.arange(-0.03, 0.03, 5e-5)
    # vod = L tanh(A vid / L): the gain falls to a tenth where tanh' = 0.1, at vod = L sqrt(0.9)
    for limit in (0.7, 0.5):
        np.savetxt(tmp_path / "t.txt", np.column_stack([vid, limit * np.tanh(1000 * vid / limit)]))
        edge, gain_db = model_bench.output_range(tmp_path / "t.txt")
        assert edge == pytest.approx(limit * math.sqrt(0.9), rel=0.01)
        assert gain_db == pytest.approx(60, abs=0.05)
    np.savetxt(tmp_path / "t.txt", np.column_stack([vid, 2.0 * np.tanh(100 * vid / 2.0)]))
    with pytest.raises(model_bench.BenchError, match="sweep ends"):
        model_bench.output_range(tmp_path / "t.txt")


def staircase_record(path, up, down, step=5e-6, steps=6, vdd=1.2, period=195.3125e-9, start=100e-9):
    """The deck's staircase into a comparator that turns at `up` going up and at `down` coming down."""
    cycles = 2 * steps + 4
    stair_start = start - period / 4

    def stair(time):
        k = np.clip(np.floor((time - stair_start) / period) - 2, 0, 2 * steps)
        return step * (steps / 2 - np.abs(steps - k))

    falls = start + period / 2 + period * np.arange(cycles)
    states, state = [], 0
    for fall in falls:
        differential = 2 * stair(fall)
        state = int(differential > (down if state else up))
        states.append(state)
    time = np.arange(0, start + (cycles + 1) * period, 1e-9)
    decided = np.searchsorted(falls + 5e-9, time, side="right") - 1
    bit = np.where(decided >= 0, vdd * np.array(states)[np.maximum(decided, 0)], 0.0)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, bit, time, stair(time)]))


@pytest.mark.parametrize("up, down", [(15e-6, -25e-6), (-12e-6, -25e-6), (4e-6, 4e-6)])
def test_comparator_threshold_offset_and_hysteresis(tmp_path, up, down):
    staircase_record(tmp_path / "s.txt", up, down)
    offset, hysteresis = model_bench.comparator_threshold(tmp_path / "s.txt", 1.2)
    # the staircase moves 10 uV a cycle: each threshold is read between its two steps
    assert offset == pytest.approx((up + down) / 2, abs=5e-6)
    assert hysteresis == pytest.approx(up - down, abs=10e-6)


def test_comparator_threshold_outside_the_staircase(tmp_path):
    staircase_record(tmp_path / "s.txt", 90e-6, 80e-6)
    with pytest.raises(model_bench.OutsideStaircase):
        model_bench.comparator_threshold(tmp_path / "s.txt", 1.2)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.comparator_threshold(tmp_path / "none.txt", 1.2)


def test_corrected_mean_takes_out_the_integrator_change():
    # an ideal first integrator: v1 moves by g1 (u - b vref) a cycle
    gain, u = 7 / 31, 0.15
    bits = np.where(np.arange(200) % 8 < 5, 1.0, -1.0)
    change = gain * np.sum(u - bits * VREF)
    assert np.mean(bits) == pytest.approx(0.25)
    assert model_bench.corrected_mean(bits, 0.1, 0.1 + change, gain, VREF) == pytest.approx(u / VREF)
    assert model_bench.corrected_mean(bits[:-1], 0.0, gain * np.sum(u - bits[:-1] * VREF), gain, VREF) == \
        pytest.approx(u / VREF)


# The model itself, in Icarus

def ideal_loop():
    a1, a4, a5 = 7 / 53, 23 / 29, 3 / 29
    return Loop((0, 0, a1, -a1), (a4, 0, -a5, -a5), (15 / 34, 19 / 34, 0))


def test_ideal_model_is_the_selected_loop_bit_for_bit(tmp_path):
    run = model_bench.run_model(tmp_path, ".CIRCUIT_EFFECTS(0)",
                                ["+dc=0.15", "+from_release", "+start=0", "+cycles=300", "+states=states.txt"])
    bits, start, end = model_bench.read_states(run / "states.txt", 300)
    reference = run_loop(ideal_loop(), np.full(300, 0.15), vref=VREF)
    assert start == 0.0
    assert np.array_equal(bits, reference.bits)
    assert end == pytest.approx(reference.first[-1], abs=1e-9)


def test_ideal_model_gives_the_quantisation_limited_sndr(tmp_path):
    analysis, bits = model_bench.tone_run(tmp_path, ".CIRCUIT_EFFECTS(0)", VREF)
    n = np.arange(2 ** 16 + 2000)
    reference = run_loop(ideal_loop(), 0.3 * np.sin(2 * np.pi * 47 * n / 2 ** 16), vref=VREF)
    expected = sndr.analyse(reference.bits[2000:].astype(float))
    assert analysis.signal_dbfs == pytest.approx(-6.0, abs=0.1)
    assert analysis.sndr_db > 83
    assert analysis.sndr_db == pytest.approx(expected.sndr_db, abs=1.5)


def test_model_noise_sets_the_sndr(tmp_path):
    # white input noise of known rms, alone: in band it holds 1/OSR of its power
    rms = 3e-3
    analysis, _ = model_bench.tone_run(tmp_path, f".KTC_RMS_V({rms}),.GAIN1(1e9),.GAIN2(1e9),.REF_OHM(0)", VREF)
    signal = 0.3 ** 2 / 2
    expected = 10 * math.log10(signal / (rms ** 2 / 128))
    assert analysis.sndr_db == pytest.approx(expected, abs=1.0)


def test_model_leak_and_clipping_cost_sndr(tmp_path):
    leaky, _ = model_bench.tone_run(tmp_path, ".GAIN1(10.0),.GAIN2(10.0)", VREF, name="leaky")
    clipped, _ = model_bench.tone_run(tmp_path, ".RANGE1_V(0.15),.RANGE2_V(0.15)", VREF, name="clipped")
    ideal, _ = model_bench.tone_run(tmp_path, ".CIRCUIT_EFFECTS(0)", VREF, name="ideal")
    assert leaky.sndr_db < ideal.sndr_db - 6
    assert clipped.sndr_db < ideal.sndr_db - 6


def test_read_states_refuses_short_or_garbled(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("start 0.1\n1 0.2\n0 0.1\n")
    bits, start, end = model_bench.read_states(path, 2)
    assert list(bits) == [1.0, -1.0] and (start, end) == (0.1, 0.1)
    with pytest.raises(model_bench.BenchError, match="not 3 rows"):
        model_bench.read_states(path, 3)
    path.write_text("start 0.1\n2 0.2\n0 0.1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_states(path, 2)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_states(tmp_path / "none.txt", 2)


def test_a_faint_tone_is_read_at_its_own_bin(tmp_path):
    # at -100 dBFS the flicker noise near DC is larger than the tone
    analysis, _ = model_bench.tone_run(tmp_path, ".OTA1_FLICKER_V2(1e-11)", VREF, amplitude_dbfs=-100)
    assert analysis.tone_hz == pytest.approx(47 * 5.12e6 / 2 ** 16)
    assert analysis.sndr_db < 0


def dc_record(path, skip_at=None, vdd=1.2, period=195.3125e-9, release=30.3, edges=140):
    """A transistor DC record: CLK, alternating DOUT, the release, a ramping v1 and DONE high in phase 2."""
    time = np.arange(0, edges * period, period / 16)
    phase = (time / period - 0.25) % 1
    clk = np.where(phase < 0.5, vdd, 0.0)
    cycle = np.floor(time / period - 0.25)
    # DOUT changes after CLK falls, as the latch's output does
    dout = np.where(np.floor(time / period - 0.8) % 2 == 0, vdd, 0.0)
    rst = np.where(time < release * period, vdd, 0.0)
    v1 = 1e-3 * cycle
    done = np.where(phase >= 0.5, vdd, 0.0)
    if skip_at is not None:
        done[(cycle == skip_at) & (phase >= 0.5)] = 0.0
    columns = [time, clk, time, dout, time, rst, time, v1, time, done]
    np.savetxt(path / "dc_run.txt", np.column_stack(columns))


def test_transistor_dc_reads_the_window_and_refuses_a_skipped_decision(tmp_path):
    dc_record(tmp_path)
    bits, start, end = model_bench.transistor_dc(tmp_path, 1.2, start=4, cycles=100)
    assert len(bits) == 100 and abs(np.mean(bits)) <= 0.01
    assert end - start == pytest.approx(0.1, abs=2e-3)
    dc_record(tmp_path, skip_at=80)
    with pytest.raises(model_bench.BenchError, match="did not hold"):
        model_bench.transistor_dc(tmp_path, 1.2, start=4, cycles=100)

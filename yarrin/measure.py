"""Figures from the testbenches' transient records (ngspice wrdata files)."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

NETLISTS = Path(__file__).resolve().parent.parent / "spice"


class RecordError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per vector, as {name: (t, v)}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise RecordError(f"{path} has {table.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not a number")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    return np.interp(times, t, v)


def bit_mean(clock_edges, t, dout, vdd, first, count):
    """Mean of the +/-1 bitstream that a host sees on the rising clock edges first .. first + count - 1."""
    if first < 0 or first + count > len(clock_edges):
        raise RecordError(f"the record holds {len(clock_edges)} clock edges, not {first + count}")
    levels = sample(t, dout, clock_edges[first:first + count])
    middle = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(middle):
        raise RecordError(f"DOUT is between levels at {int(middle.sum())} sampling edges")
    return float(np.mean(np.where(levels > vdd / 2, 1.0, -1.0)))


def settle_time(t, v, start, stop, fraction):
    """Time after start at which v last leaves a band of fraction times its step, the step being v(stop) - v(start)."""
    window = (t >= start) & (t <= stop)
    if window.sum() < 10:
        raise RecordError("the settling window holds too few points")
    tw, vw = t[window], v[window]
    initial, final = vw[0], vw[-1]
    step = final - initial
    if abs(step) < 1e-6:
        raise RecordError("the step is too small to time")
    outside = np.nonzero(np.abs(vw - final) > fraction * abs(step))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(tw):
        raise RecordError("the signal never settles inside the window")
    return float(tw[last + 1] - start)


def modulator(folder, vdd, settle_cycles=56, cycles=200):
    data = read_wrdata(folder / "modulator.txt",
                       ["clk", "en", "valid", "dout", "idd", "p2d", "done", "rst", "ibias"])
    t, clk = data["clk"]
    half = vdd / 2
    rising = crossings(t, clk, half, +1)
    en_rise = crossings(*data["en"], half, +1)
    valid_rise = crossings(*data["valid"], half, +1)
    if len(en_rise) != 1 or len(valid_rise) < 1:
        raise RecordError(f"EN rose {len(en_rise)} times and VALID {len(valid_rise)} times")
    figures = {"wake_us": (valid_rise[0] - en_rise[0]) * 1e6}

    # bits on the rising edges after VALID
    first = int(np.searchsorted(rising, valid_rise[0]))
    figures["mean"] = bit_mean(rising, *data["dout"], vdd, first, cycles)
    stop = rising[first + cycles - 1]
    start = rising[first]

    # supply power while converting
    ti, idd = data["idd"]
    window = (ti >= start) & (ti <= stop)
    figures["power_mw"] = float(np.trapezoid(idd[window], ti[window]) / (stop - start) * vdd * 1e3)

    # host timing: DOUT must change well away from the rising edge
    td, dout = data["dout"]
    changes = np.sort(np.concatenate([crossings(td, dout, half, +1), crossings(td, dout, half, -1)]))
    changes = changes[(changes > start) & (changes < stop)]
    if len(changes) == 0:
        raise RecordError("DOUT never changes while converting")
    before = rising[np.searchsorted(rising, changes) - 1]
    after = rising[np.searchsorted(rising, changes)]
    figures["dout_hold_ns"] = float(np.min(changes - before) * 1e9)
    figures["dout_setup_ns"] = float(np.min(after - changes) * 1e9)

    # decision against the delayed phase 2
    p2d_rise = crossings(*data["p2d"], half, +1)
    done_rise = crossings(*data["done"], half, +1)
    p2d_rise = p2d_rise[(p2d_rise > start) & (p2d_rise < stop)]
    # Each phi2d edge needs its own decision, within 20 ns either side: an older one would
    # pass for a large margin.
    margins = []
    for edge in p2d_rise:
        near = done_rise[(done_rise > edge - 20e-9) & (done_rise <= edge + 20e-9)]
        if len(near) == 0:
            raise RecordError(f"no decision within 20 ns of the phi2d edge at {edge * 1e6:.4f} us")
        margins.append(edge - near[-1])
    figures["bit_margin_ns"] = float(np.min(margins) * 1e9)

    # Decisions that did not hold through phi2: DONE low late in phi2 means that both StrongARM
    # sides ended level, so the DAC applied nothing and DOUT shows a bit that the loop did not use.
    td, done = data["done"]
    late = rising[first + 1:first + cycles] - 20e-9
    figures["skipped_decisions"] = int(np.sum(np.interp(late, td, done) < half))

    rst_fall = crossings(*data["rst"], half, -1)
    if len(rst_fall) < 1:
        raise RecordError("the integrators were never released")
    figures["release_us"] = (rst_fall[0] - en_rise[0]) * 1e6

    # bias unit current at the release, against its value while converting
    tb, ibias = data["ibias"]
    figures["bias_release_ua"] = float(abs(np.interp(rst_fall[0], tb, ibias)) * 1e6)
    window = (tb >= start) & (tb <= stop)
    figures["bias_converting_ua"] = float(abs(np.mean(ibias[window])) * 1e6)
    return figures


def settle(folder, vdd, vref):
    data = read_wrdata(folder / "settle.txt", ["p2", "v1", "rst"])
    t, p2 = data["p2"]
    release = crossings(*data["rst"], vdd / 2, -1)
    if len(release) != 1:
        raise RecordError(f"the reset fell {len(release)} times")
    rise = crossings(t, p2, vdd / 2, +1)
    rise = rise[rise > release[0]]
    # The window ends where phi2 starts to fall, since the switches that open on that edge
    # already move v1 by more than the 0.1% band at VDD/2.
    fall = crossings(t, p2, 0.95 * vdd, -1)
    if len(rise) < 1:
        raise RecordError("phi2 never rose")
    start = rise[0]
    ends = fall[fall > start]
    if len(ends) < 1:
        raise RecordError("phi2 never fell")
    tv, v1 = data["v1"]
    step = float(np.interp(ends[0], tv, v1) - np.interp(start, tv, v1))

    # The bench steps u - y by -2 vref, so v1 must move by -2 vref CS1/CF1. A step far from it
    # (a reference switch that never closed, a railed OTA) would time some other transient.
    expected = -2 * vref * first_integrator_gain()
    if abs(step - expected) > 0.1 * abs(expected):
        raise RecordError(f"v1 stepped {step * 1e3:.1f} mV, not {expected * 1e3:.1f} mV")
    return {"settle_ns": settle_time(tv, v1, start, ends[0], 1e-3) * 1e9,
            "step_mv": step * 1e3}


def phase2_ends(folder, name, vdd):
    """Times of the phi2 ends after the integrators' release, and v1 there, from one run."""
    data = read_wrdata(folder / name, ["p2", "v1", "rst"])
    release = crossings(*data["rst"], vdd / 2, -1)
    if len(release) != 1:
        raise RecordError(f"{name}: the reset fell {len(release)} times")
    ends = crossings(*data["p2"], 0.95 * vdd, -1)
    ends = ends[ends > release[0]]
    return ends, sample(*data["v1"], ends)


def offset(folder, vdd, vref, skip=2, cycles=8):
    """Input-referred offset of the loop from the first integrator's drift under both DAC patterns.

    With the inputs shorted, v1 moves by g1 (vos - y vref) each cycle, so over an even number of
    cycles of an alternating pattern it drifts by cycles g1 vos. The first bit adds a leak term
    whose sign follows the pattern's, and the mean of both patterns removes it.
    """
    if cycles < 2 or cycles % 2:
        raise RecordError("the drift needs an even number of cycles")
    gain = first_integrator_gain()
    drifts = {}
    for pattern in ("first_high", "first_low"):
        _, v1 = phase2_ends(folder, f"offset_{pattern}.txt", vdd)
        if len(v1) < skip + cycles + 1:
            raise RecordError(f"offset_{pattern}.txt holds {len(v1)} phi2 ends, not {skip + cycles + 1}")
        step = v1[skip + 1] - v1[skip]
        if abs(abs(step) - gain * vref) > 0.2 * gain * vref:
            raise RecordError(f"offset_{pattern}.txt: v1 stepped {step * 1e3:.1f} mV, not {gain * vref * 1e3:.1f} mV")
        drifts[pattern] = (v1[skip + cycles] - v1[skip]) / (cycles * gain)
    return {"offset_mv": (drifts["first_high"] + drifts["first_low"]) / 2 * 1e3,
            "leak_mv": (drifts["first_high"] - drifts["first_low"]) / 2 * 1e3}


def tone_fit(times, values, frequency, period):
    """Amplitudes of a tone and of its image about half the sampling rate, by least squares.

    The image is the tone multiplied by (-1)^n, which is where a coupling whose sign follows an
    alternating DAC pattern puts it. A constant and a slope take up the start of the tone.
    """
    n = np.round((times - times[0]) / period)
    sign = np.where(n % 2 == 0, 1.0, -1.0)
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), sign * np.cos(phase), sign * np.sin(phase),
                             np.ones_like(times), times - times[0]])
    if len(times) < 2 * basis.shape[1]:
        raise RecordError(f"{len(times)} samples are too few to fit a tone")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return float(np.hypot(*coefficients[0:2])), float(np.hypot(*coefficients[2:4])), float(np.std(residual))


def psrr_tran(folder, vdd, period=195.3125e-9, skip=4, tone=50e-3):
    """Supply rejection of the switched first integrator from the difference of a run with a supply
    tone and one without, sampled at the end of each phi2."""
    gain = first_integrator_gain()
    ends, quiet = phase2_ends(folder, "psrr_quiet.txt", vdd)
    figures = {}
    for name, label, frequency in (("100khz", "100k", 100e3), ("1mhz", "1meg", 1e6)):
        _, loud = phase2_ends(folder, f"psrr_tone{label}.txt", vdd)
        count = min(len(loud), len(quiet))
        if count < skip + 20 or abs(len(loud) - len(quiet)) > 1:
            raise RecordError(f"the runs hold {len(quiet)} and {len(loud)} phi2 ends")
        difference = (loud - quiet)[skip:count]
        direct, image, residual = tone_fit(ends[skip:count], difference, frequency, period)
        # the open integrator under test: v1 = e (1 + g1 / (1 - z^-1)) for an error e at the OTA input
        z = np.exp(1j * 2 * np.pi * frequency * period)
        at_tone = abs(1 + gain / (1 - 1 / z))
        at_image = abs(1 + gain / (1 + 1 / z))
        referred = np.hypot(direct / at_tone, image / at_image)
        figures[f"tone_{name}_db"] = 20 * np.log10(tone / max(direct, 1e-12))
        figures[f"image_{name}_db"] = 20 * np.log10(tone / max(image, 1e-12))
        figures[f"input_referred_{name}_db"] = 20 * np.log10(tone / max(referred, 1e-12))
        figures[f"residual_{name}_uv"] = residual * 1e6
    return figures


def first_integrator_gain(netlist=NETLISTS / "yarrin_int1_sc.spice"):
    """CS1/CF1 from the unit counts of the first integrator's netlist."""
    from yarrin.coefficients import capacitor_arrays
    arrays = capacitor_arrays(Path(netlist).read_text())
    return arrays["CS1"]["P"] / arrays["CF1"]["P"]


BENCHES = {"modulator": modulator, "settle": settle, "offset": offset, "psrr_tran": psrr_tran}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "nan")))
    args = parser.parse_args(argv)
    if math.isnan(args.vdd):
        raise RecordError("the supply voltage is not given")
    extra = {}
    if args.bench in ("settle", "offset"):
        if math.isnan(args.vref):
            raise RecordError("the reference voltage is not given")
        extra["vref"] = args.vref
    for name, value in BENCHES[args.bench](Path(args.folder), args.vdd, **extra).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots and model figures from a sign-off run's folders.

    python -m yarrin.datasheet build/signoff/yarrin

reads the run's tables and records, reruns the model with the parameters that the model bench
found at the worst corner, prints the figures that the datasheet quotes, and writes its plots
into doc/.
"""

import argparse
import csv
import math
import sys
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from yarrin import model_bench, sndr  # noqa: E402
from yarrin.measure import RecordError, crossings, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
VREF = 0.6
LEVELS_DBFS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -2, -1, 0]
OVERLOAD = 1.2
OVERLOAD_CYCLES = 2000
STABLE_CYCLES = 4096
METADATA = {"Software": "yarrin/datasheet.py"}
CURVE_LINE = re.compile(r"^rejection curve psrr(\d+)\.txt is (phi\d) at (\S+) V$")


class DatasheetError(RuntimeError):
    pass


def table(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def worst_corner(rows, row="sndr"):
    values = [(float(entry["value"]), entry["where"]) for entry in rows if entry["row"] == row and entry["value"]]
    if not values:
        raise DatasheetError(f"the run's table holds no {row} figure")
    return min(values)[1]


def overrides_at(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model_overrides.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text().strip()


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100, metadata=METADATA)
    plt.close(figure)
    print(f"wrote doc/{name}")


# Model runs

def spectrum_plot(work, overrides, corner):
    analysis, bits = model_bench.tone_run(work, overrides, VREF, name="spectrum")
    frequency, level = sndr.spectrum(bits)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(sndr.BAND, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"Model output, -6 dBFS at {analysis.tone_hz / 1e3:.2f} kHz, {corner}: SNDR {analysis.sndr_db:.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "model_spectrum.png")
    return analysis


def level_sweep(work, overrides, corner):
    results = []
    for level in LEVELS_DBFS:
        analysis, _ = model_bench.tone_run(work, overrides, VREF, amplitude_dbfs=level, name=f"level_{-level}")
        results.append((level, analysis.sndr_db))
        print(f"sndr_at_{-level}_dbfs = {analysis.sndr_db:.2f}")
    levels, values = np.array(results).T
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(levels, values, "o-", markersize=3)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title(f"Model, {corner} parameters")
    axes.grid(True, linewidth=0.3)
    save(figure, "model_sndr_level.png")
    # dynamic range: the level at which a line through the low levels' SNDR crosses 0 dB
    low = levels <= -40
    slope, offset = np.polyfit(levels[low], values[low], 1)
    print(f"peak_sndr_db = {values.max():.2f} at {levels[np.argmax(values)]:g} dBFS")
    print(f"dynamic_range_db = {offset / slope:.1f}")


def overload_recovery(work, overrides):
    """Cycles after a stretch at OVERLOAD of full scale until both integrator states are back within their clean -6 dBFS swings."""
    amplitude = VREF * 10 ** (model_bench.TONE_DBFS / 20)
    common = [f"+amplitude={amplitude!r}", f"+bin={model_bench.TONE_BIN}", f"+fft={model_bench.TONE_CYCLES}",
              f"+cycles={3 * OVERLOAD_CYCLES}", "+trace=trace.txt"]
    clean = np.loadtxt(model_bench.run_model(work, overrides, common, "clean") / "trace.txt")
    held = np.loadtxt(model_bench.run_model(work, overrides, common + [
        f"+hold={OVERLOAD * VREF!r}", f"+hold_from={OVERLOAD_CYCLES // 2}", f"+hold_cycles={OVERLOAD_CYCLES // 2}"],
        "overload") / "trace.txt")
    bound = np.abs(clean[:, 1:]).max(axis=0) * 1.05
    end = OVERLOAD_CYCLES
    outside = np.nonzero(np.any(np.abs(held[end:, 1:]) > bound, axis=1))[0]
    cycles = int(outside[-1]) + 1 if len(outside) else 0
    if cycles >= len(held) - end - 10:
        raise DatasheetError("the model had not recovered by the end of the run")
    print(f"overload_peak_v1_v = {np.abs(held[:, 1]).max():.3f}")
    print(f"overload_peak_v2_v = {np.abs(held[:, 2]).max():.3f}")
    print(f"overload_recovery_cycles = {cycles}")
    print(f"overload_recovery_us = {cycles * model_bench.PERIOD * 1e6:.2f}")


def largest_stable_input(work, overrides, range_v, steps=10):
    """Largest DC input, as a fraction of full scale, whose states stay inside the OTA range from reset."""
    def stable(fraction):
        run = model_bench.run_model(work, overrides, [f"+dc={fraction * VREF!r}", "+from_release", f"+cycles={STABLE_CYCLES}",
                                                      "+trace=trace.txt"], f"dc_{fraction:.4f}")
        states = np.loadtxt(run / "trace.txt")[:, 1:]
        return bool(np.all(np.abs(states) < range_v * 0.999))

    low, high = 0.0, 1.0
    if stable(high):
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if stable(middle) and stable(-middle) else (low, middle)
    return low


# Transistor runs

def rejection_curves(log):
    """Curves of the rejection bench at a balanced output and at the peak states, by their labels."""
    found = {}
    if Path(log).is_file():
        for line in Path(log).read_text().splitlines():
            match = CURVE_LINE.match(line)
            if match:
                found[int(match[1])] = (match[2], float(match[3]))
    if not found:
        raise DatasheetError(f"{log} names no rejection curve")
    peak = max(abs(state) for _, state in found.values())
    return {curve: f"{phase}, v1 = {state * 1e3:+.0f} mV" if state else f"{phase}, v1 = 0"
            for curve, (phase, state) in sorted(found.items()) if state == 0 or abs(state) == peak}


def loop_plot(run):
    folder = Path(run) / "spec" / "ota1_loop" / "tt"
    rejection = Path(run) / "spec" / "ota1_psrr" / "tt"
    figure, (gain, reject) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for phase in ("phi1", "phi2"):
        data = np.loadtxt(folder / f"loop_{phase}.txt", ndmin=2)
        gain.semilogx(data[:, 0], data[:, 1], label=f"{phase} gain (dB)", linewidth=0.9)
        gain.semilogx(data[:, 0], data[:, 3], "--", label=f"{phase} phase (deg)", linewidth=0.9)
    gain.axhline(0, color="gray", linewidth=0.5)
    gain.set_xlabel("Frequency (Hz)")
    gain.set_title("OTA1 loop gain in its SC feedback, tt")
    gain.legend(fontsize=7)
    gain.grid(True, which="both", linewidth=0.3)
    for curve, label in rejection_curves(rejection / "run.log").items():
        data = np.loadtxt(rejection / f"psrr{curve}.txt", ndmin=2)
        reject.semilogx(data[:, 0], data[:, 1], label=label, linewidth=0.8)
    reject.axhline(50, color="red", linewidth=0.6, linestyle=":")
    reject.set_xlim(1, 1e6)
    # a balanced output of the symmetric extraction reads near 180 dB at low frequency
    reject.set_ylim(40, 120)
    reject.set_xlabel("Frequency (Hz)")
    reject.set_ylabel("Rejection (dB)")
    reject.set_title("OTA1 supply rejection, tt")
    reject.legend(fontsize=6)
    reject.grid(True, which="both", linewidth=0.3)
    save(figure, "ota1_loop_rejection.png")


def wake_plot(run, vdd=1.2):
    data = read_wrdata(Path(run) / "spec" / "modulator" / "tt" / "modulator.txt",
                       ["clk", "en", "valid", "dout", "idd", "p2d", "done", "rst", "ibias"])
    figure, (logic, supply) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for offset, name in enumerate(("en", "rst", "valid")):
        time, value = data[name]
        logic.plot(time * 1e6, value / vdd + 1.3 * offset, linewidth=0.8)
        logic.text(-1.5, 1.3 * offset + 0.3, name.upper() if name != "rst" else "RESET", fontsize=7)
    logic.set_yticks([])
    logic.set_title("Wake-up on transistors, tt: EN, integrator reset and VALID")
    # supply current averaged over each clock period, from the rising edges
    time, current = data["idd"]
    edges = crossings(*data["clk"], vdd / 2, +1)
    means = [np.trapezoid(current[(time >= a) & (time < b)], time[(time >= a) & (time < b)]) / (b - a)
             for a, b in zip(edges[:-1], edges[1:])]
    supply.step(edges[:-1] * 1e6, np.array(means) * 1e3, where="post", linewidth=0.9)
    supply.set_xlabel("Time (us)")
    supply.set_ylabel("Supply current, cycle mean (mA)")
    supply.grid(True, linewidth=0.3)
    save(figure, "wake_up.png")
    en = crossings(*data["en"], vdd / 2, +1)
    valid = crossings(*data["valid"], vdd / 2, +1)
    print(f"wake_us = {(valid[0] - en[0]) * 1e6:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="the sign-off run's folder, such as build/signoff/yarrin")
    parser.add_argument("--work", default="build/datasheet", help="folder for the model's runs")
    args = parser.parse_args(argv)
    try:
        rows = table(args.run)
        corner = worst_corner(rows)
        overrides = overrides_at(args.run, corner)
        work = Path(args.work)
        print(f"worst corner for sndr: {corner}")
        spectrum_plot(work, overrides, corner)
        level_sweep(work, overrides, corner)
        overload_recovery(work, overrides)
        range_v = float(overrides.split(".RANGE1_V(")[1].split(")")[0])
        fraction = largest_stable_input(work, overrides, range_v)
        print(f"largest_stable_dc_fs = {fraction:.3f}")
        loop_plot(args.run)
        wake_plot(args.run)
    except (DatasheetError, model_bench.BenchError, sndr.SndrError, RecordError, OSError, IndexError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

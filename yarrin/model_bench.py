"""Block parameters for the behavioural model at one corner, and the model's runs.

`python -m yarrin.model_bench tone` and `python -m yarrin.model_bench dc` are the command benches
model and model_dc. Each simulates the blocks itself, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
in $SIGNOFF_DIR, and prints every parameter that it hands to the model as a figure.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yarrin import sndr
from yarrin.measure import RecordError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = [ROOT / "model" / "tb_model.sv", ROOT / "model" / "yarrin_model.sv", ROOT / "rtl" / "yarrin_sequencer.sv"]

BOLTZMANN = 1.380649e-23
UNIT_FARAD = 1.5e-15  # cap_cmim, per square micron
PERIOD = 195.3125e-9
TONE_CYCLES = 2 ** 16
TONE_BIN = 47
TONE_DBFS = -6.0
DC_INPUT = 0.15
# The corrected means do not depend on the window's length, so 100 cycles serve.
DC_START = 4
DC_CYCLES = 100
# Phase 2 lasts about 97 ns less the non-overlap and the delayed phase; the model settles over 90 ns.
SETTLE_NS = 90.0
REF_OHM = 100.0
REF_FARAD = 10e-9


class BenchError(RuntimeError):
    pass


class OutsideStaircase(BenchError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vref: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                 "SIGNOFF_VREF", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the command bench needs {', '.join(missing)} from signoff")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  float(os.environ["SIGNOFF_VREF"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


# Unit counts of the capacitor arrays

ARRAYS = {
    # capacitor: (cell, the nets of its positive-side units)
    "cs1": ("yarrin_int1_sc", ("topp", "botp")),
    "cf1": ("yarrin_int1_sc", ("vgm", "outp")),
    "c4": ("yarrin_int2_sc", ("t4p", "b4p")),
    "c5": ("yarrin_int2_sc", ("t5p", "b5p")),
    "cf2": ("yarrin_int2_sc", ("vgm", "outp")),
    "cv1": ("yarrin_comp", ("sump", "b1p")),
    "cv2": ("yarrin_comp", ("sump", "b2p")),
}


def subcircuits(text):
    """{name: body lines} of every subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        found[match[1].lower()] = match[2].split("\n")
    return found


def unit_counts(text):
    """Units of each capacitor by the nets on its two plates, as schematic and extraction both name them.

    A merged extraction gives a group of equal units as one instance with m of them.
    """
    cells = subcircuits(text)
    counts, sizes = {}, {}
    for name, (cell, nets) in ARRAYS.items():
        if cell not in cells:
            raise BenchError(f"the netlist holds no {cell}")
        found = []
        for line in cells[cell]:
            words = line.split()
            if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "cap_cmim":
                continue
            if {words[1].lower(), words[2].lower()} == set(nets):
                size = {key.lower(): float(value) for key, value in re.findall(r"(?i)\b([wl])\s*=\s*([\d.]+)u", line)}
                units = re.search(r"(?i)\bm\s*=\s*(\d+)\b", line)
                found += [size.get("w", math.nan) * size.get("l", math.nan)] * (int(units[1]) if units else 1)
        if not found:
            raise BenchError(f"no {name} unit between {nets[0]} and {nets[1]} in {cell}")
        if not all(math.isfinite(area) for area in found) or max(found) - min(found) > 1e-6 * max(found):
            raise BenchError(f"the {name} units in {cell} differ in size")
        counts[name], sizes[name] = len(found), found[0]
    return counts, sizes


# ngspice runs

def run_deck(corner, deck, name, includes=(), params=None):
    """Run a deck of benches/model in a folder of its own, with the corner's models and cells ahead of it.

    params replaces the values of the deck's own .param lines.
    """
    lines = (DECKS / deck).read_text().split("\n")
    for key, value in (params or {}).items():
        found = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.param\s+{key}\s*=", line)]
        if len(found) != 1:
            raise BenchError(f"{deck} has {len(found)} .param lines for {key}, not one")
        lines[found[0]] = f".param {key}={value}"
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    heads = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', *(f'.include "{path}"' for path in includes)]
    (folder / deck).write_text("\n".join([lines[0], *heads, *lines[1:]]))
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|out of range|failed!).*$", output)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice failed ({trouble[0].strip() if trouble else f'exit {done.returncode}'}); see {log}")
    return folder, output


def figures_of(log, names, where):
    values = {}
    for name in names:
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise BenchError(f"{where} printed no {name}")
        try:
            values[name] = float(match[-1])
        except ValueError:
            raise BenchError(f"{where} printed {name} = {match[-1]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{where} printed {name} = {match[-1]}")
    return values


def read_raw(path, plot=None):
    """Vectors of an ngspice ASCII raw file, {name: array}; a repeated name keeps its first vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    head, _, body = path.read_text(errors="replace").partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not (body and count and points and "Variables:\n" in head):
        raise BenchError(f"{path} is not an ASCII raw file")
    if plot and not re.search(rf"(?m)^Plotname:\s*{re.escape(plot)}\s*$", head):
        raise BenchError(f"{path} does not hold the plot {plot}")
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1])
             for line in head.split("Variables:\n", 1)[1].split("\n") if len(line.split()) >= 2]
    width, length = int(count[1]), int(points[1])
    try:
        numbers = np.array([float(word) for word in body.split()], dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    # each point is its index followed by one value a vector
    if len(names) != width or numbers.size != (width + 1) * length:
        raise BenchError(f"{path} holds {numbers.size} numbers for {len(names)} vectors of {length} points")
    table = numbers.reshape(length, width + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


# Block parameters

def device_totals(names, prefix):
    """The vectors that hold each device's whole noise, not one of its sources (NAME_flicker and the like)."""
    chosen = sorted(name for name in names if name.startswith(prefix))
    return [name for index, name in enumerate(chosen)
            if not any(name.startswith(other + "_") for other in chosen[max(0, index - 40):index])]


GATE_NOISE = ("igs", "igd", "igig", "igb")


def channel_noise(vectors, devices):
    """The devices' output noise less the shot noise of their gate currents, in V^2/Hz.

    With the switches frozen the virtual ground has no DC path, so the gate current's shot noise
    integrates on its capacitors without bound below a few hertz. In the macro the same current
    adds a charge of 2 q Ig T a cycle, which gate_current_noise sizes apart.
    """
    power = 0.0
    for device in devices:
        power = power + vectors[device] ** 2
        for source in GATE_NOISE:
            power = power - vectors.get(f"{device}_{source}", 0.0) ** 2
    return power


def gate_current_noise(vectors, devices, feedback_farad, probe_hz=1e3, period=PERIOD):
    """rms change of the output a cycle from the OTA's gate current shot noise: S_i T / 2 on Cf."""
    frequency = vectors["frequency"]
    index = int(np.argmin(np.abs(frequency - probe_hz)))
    output = sum(vectors.get(f"{device}_{source}", np.zeros_like(frequency))[index] ** 2
                 for device in devices for source in GATE_NOISE)
    current = output * (2 * math.pi * frequency[index] * feedback_farad) ** 2
    return math.sqrt(current / 2 * period) / feedback_farad


def power_law_integral(frequency, density):
    """Integral of a density given on a log grid, taken as a power law between points."""
    f1, f2, s1, s2 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    ratio = f2 / f1
    flat = np.abs(slope + 1) < 1e-9
    pieces = np.where(flat, s1 * f1 * np.log(ratio),
                      s1 * f1 / np.where(flat, 1.0, slope + 1) * (ratio ** (slope + 1) - 1))
    return float(np.sum(pieces))


def ota_noise(folder, beta, feedback_farad, fit=(100.0, 1e6), white_from=1e3):
    """OTA1's noise referred to its input, from the output noise of the OTA's own devices.

    Below the loop's crossover the OTA's input noise reaches the output times 1/beta, so the
    output density times beta^2 is the input density. It is fitted as white plus k/f between the
    fit frequencies. The white noise that each phase 2 samples is the integral of the OTA's
    output density less the fitted flicker, from white_from up: below it the white part is
    negligible, while the currents that a frozen virtual ground integrates would dominate.
    """
    spectra = read_raw(folder / "noise.raw", "Noise Spectral Density Curves")
    devices = device_totals(spectra, "onoise_n.xota.") + device_totals(spectra, "onoise_r.xota.")
    if not devices:
        raise BenchError(f"{folder / 'noise.raw'} holds no device of the OTA")
    frequency = spectra["frequency"]
    density = channel_noise(spectra, devices)
    band = (frequency >= fit[0]) & (frequency <= fit[1])
    if band.sum() < 5:
        raise BenchError("the noise sweep holds too few points to fit")
    if np.any(density[band] <= 0):
        raise BenchError("the OTA's noise less its gate current is not positive in the fit band")
    basis = np.column_stack([np.ones(band.sum()), 1 / frequency[band]]) / density[band, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise BenchError(f"the OTA's noise does not fit white plus flicker (white {white:.3g}, flicker {flicker:.3g})")

    upper = frequency >= white_from
    excess = np.maximum(density[upper] - flicker / frequency[upper], 1e-6 * white)
    sampled_white = power_law_integral(frequency[upper], excess)
    return {
        "white_nv_rthz": math.sqrt(white) * beta * 1e9,
        "flicker_1khz_nv_rthz": math.sqrt(flicker / 1e3) * beta * 1e9,
        "flicker_corner_khz": flicker / white / 1e3,
        "sampled_rms_uv": math.sqrt(sampled_white) * beta * 1e6,
        "gate_current_rms_uv": gate_current_noise(spectra, devices, feedback_farad) * 1e6,
        "flicker_v2": flicker * beta ** 2,
    }


def slew_rate(path):
    """Slew rate of the output's step: its steepest slope after the kick that the step first gives it.

    The capacitive feedthrough first throws the output against the step; from that turning point
    the OTA drives it at its slew rate while the input pair is overdriven, then settles.
    """
    data = np.loadtxt(path, ndmin=2) if Path(path).is_file() else None
    if data is None or data.shape[0] < 50 or data.shape[1] != 2:
        raise BenchError(f"{path} is missing or garbled")
    time, value = data[:, 0], data[:, 1]
    before = value[time < 99e-9]
    if before.size == 0:
        raise BenchError(f"{path} starts after the step")
    step = value[-1] - before[-1]
    if abs(step) < 0.05:
        raise BenchError(f"{path}: the output stepped only {step * 1e3:.1f} mV")
    sign = 1.0 if step > 0 else -1.0
    after = time >= 100e-9
    time, value = time[after], sign * value[after]
    turn = int(np.argmin(value))
    slope = np.diff(value[turn:]) / np.diff(time[turn:])
    if slope.size < 5:
        raise BenchError(f"{path}: the output turns at the end of the record")
    return float(np.max(slope))


def output_range(path, drop=10.0):
    """Differential output where the OTA's incremental gain has fallen by `drop` from its peak, the smaller side."""
    data = np.loadtxt(path, ndmin=2) if Path(path).is_file() else None
    if data is None or data.shape[0] < 50 or data.shape[1] != 2:
        raise BenchError(f"{path} is missing or garbled")
    vid, vod = data[:, 0], data[:, 1]
    gain = np.gradient(vod, vid)
    peak = int(np.argmax(gain))
    inside = np.nonzero(gain >= gain[peak] / drop)[0]
    if inside[0] == 0 or inside[-1] == len(gain) - 1:
        raise BenchError(f"{path}: the sweep ends before the gain falls by {drop:g}")
    return float(min(-vod[inside[0]], vod[inside[-1]])), float(20 * math.log10(gain[peak]))


def comparator_threshold(path, vdd, period=195.3125e-9, clock_start=100e-9, settle=2):
    """Offset and hysteresis from the staircase: the input at which the bit turns, going up and coming down."""
    data = np.loadtxt(path, ndmin=2) if Path(path).is_file() else None
    if data is None or data.shape[0] < 100 or data.shape[1] != 6:
        raise BenchError(f"{path} is missing or garbled")
    time, bit, stair = data[:, 0], data[:, 3], data[:, 5]
    decisions = []
    cycle = 0
    while clock_start + period / 2 + cycle * period + 40e-9 < time[-1]:
        fall = clock_start + period / 2 + cycle * period
        level = float(np.interp(fall + 40e-9, time, bit))
        differential = 2 * float(np.interp(fall - 5e-9, time, stair))
        decisions.append((differential, level))
        cycle += 1
    levels = np.array([level for _, level in decisions])
    if len(levels) < settle + 4 or np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise BenchError(f"{path}: the bit is not at a logic level at every decision")
    inputs = np.array([value for value, _ in decisions])[settle:]
    ones = levels[settle:] > vdd / 2
    top = int(np.argmax(inputs))
    rising, falling = (inputs[:top + 1], ones[:top + 1]), (inputs[top:], ones[top:])
    thresholds = []
    for (values, states), turn in ((rising, True), (falling, False)):
        changes = np.nonzero(states[1:] != states[:-1])[0]
        side = "rising" if turn else "falling"
        if len(changes) == 0:
            raise OutsideStaircase(f"{path}: the bit never turned on the {side} staircase; the threshold lies outside it")
        if len(changes) != 1 or states[changes[0] + 1] != turn:
            raise BenchError(f"{path}: the bit turned {len(changes)} times on the {side} staircase, not once")
        thresholds.append((values[changes[0]] + values[changes[0] + 1]) / 2)
    up, down = thresholds
    # the steps are whole microvolts, so rounding leaves the threshold and drops float dust
    return round((up + down) / 2, 9) + 0.0, round(up - down, 9) + 0.0


def comparator_offset(corner, step=5e-6, steps=6, tries=3):
    """Offset and hysteresis from the staircase, widened four times over while the threshold lies outside it."""
    for attempt in range(tries):
        folder, _ = run_deck(corner, "comp_threshold.sp", f"comp_threshold_{attempt + 1}",
                             params={"step": f"{step * 4 ** attempt:g}", "steps": steps})
        try:
            return comparator_threshold(folder / "threshold.txt", corner.vdd)
        except OutsideStaircase as error:
            last = error
    raise BenchError(f"{last}, after {tries} staircases")


def block_parameters(corner):
    """Every parameter of the model at this corner, each from its own simulation, as figures."""
    figures = {}
    counts, sizes = unit_counts(corner.netlist.read_text(errors="replace"))
    for name, count in counts.items():
        figures[f"{name}_units"] = count

    for integrator, deck in ((1, "int1_phi2.sp"), (2, "int2_phi2.sp")):
        folder, log = run_deck(corner, deck, f"int{integrator}_phi2")
        values = figures_of(log, ["dc_gain_db", "beta", "loop_ugf_mhz", "phase_margin_deg"], deck)
        prefix = f"ota{integrator}"
        figures[f"{prefix}_gain_db"] = values["dc_gain_db"]
        figures[f"{prefix}_beta"] = values["beta"]
        figures[f"{prefix}_loop_ugf_mhz"] = values["loop_ugf_mhz"]
        figures[f"{prefix}_tau_ns"] = 1e3 / (2 * math.pi * values["loop_ugf_mhz"])
        figures[f"{prefix}_slew_v_per_us"] = slew_rate(folder / "step.txt") / 1e6
        if integrator == 1:
            feedback = counts["cf1"] * sizes["cf1"] * UNIT_FARAD
            noise = ota_noise(folder, values["beta"], feedback)
            for key in ("white_nv_rthz", "flicker_1khz_nv_rthz", "flicker_corner_khz", "sampled_rms_uv",
                        "gate_current_rms_uv"):
                figures[f"ota1_noise_estimate_{key}"] = noise[key]
            figures["ota1_noise_estimate_flicker_v2"] = noise["flicker_v2"]

    folder, _ = run_deck(corner, "ota_range.sp", "ota_range")
    figures["ota_range_v"], figures["ota_open_loop_gain_db"] = output_range(folder / "transfer.txt")

    folder, log = run_deck(corner, "sampling_noise.sp", "sampling_noise")
    phase1 = figures_of(log, ["ktc_phi1_rms_uv"], "sampling_noise.sp")["ktc_phi1_rms_uv"]
    figures["ktc_noise_estimate_phi1_rms_uv"] = phase1
    # the phase-2 transfer through the reference and top-plate gates samples as much again
    figures["ktc_noise_estimate_rms_uv"] = phase1 * math.sqrt(2)
    kelvin = corner.temp + 273.15
    cs1 = counts["cs1"] * sizes["cs1"] * UNIT_FARAD
    figures["ktc_textbook_rms_uv"] = math.sqrt(4 * BOLTZMANN * kelvin / cs1) * 1e6

    offset, hysteresis = comparator_offset(corner)
    figures["comp_offset_mv"] = offset * 1e3
    figures["comp_hysteresis_mv"] = hysteresis * 1e3
    figures["cs1_pf"] = cs1 * 1e12
    figures["c5_pf"] = counts["c5"] * sizes["c5"] * UNIT_FARAD * 1e12
    return figures


def model_overrides(figures, vref, circuit=True, seed=1):
    """The model's parameters from the figures, as a parameter list for the bench's macro."""
    values = {
        "CS1_UNITS": figures["cs1_units"], "CF1_UNITS": figures["cf1_units"], "C4_UNITS": figures["c4_units"],
        "C5_UNITS": figures["c5_units"], "CF2_UNITS": figures["cf2_units"], "CV1_UNITS": figures["cv1_units"],
        "CV2_UNITS": figures["cv2_units"],
        "CS1_FARAD": figures["cs1_pf"] * 1e-12, "C5_FARAD": figures["c5_pf"] * 1e-12,
        "GAIN1": 10 ** (figures["ota1_gain_db"] / 20), "BETA1": figures["ota1_beta"], "TAU1_NS": figures["ota1_tau_ns"],
        "SLEW1_V_PER_NS": figures["ota1_slew_v_per_us"] / 1e3, "RANGE1_V": figures["ota_range_v"],
        "GAIN2": 10 ** (figures["ota2_gain_db"] / 20), "BETA2": figures["ota2_beta"], "TAU2_NS": figures["ota2_tau_ns"],
        "SLEW2_V_PER_NS": figures["ota2_slew_v_per_us"] / 1e3, "RANGE2_V": figures["ota_range_v"],
        "SETTLE_NS": SETTLE_NS,
        "COMP_OFFSET_V": figures["comp_offset_mv"] / 1e3, "COMP_HYSTERESIS_V": figures["comp_hysteresis_mv"] / 1e3,
        "VREF": vref, "REF_OHM": REF_OHM, "REF_FARAD": REF_FARAD,
        "KTC_RMS_V": figures["ktc_noise_estimate_rms_uv"] / 1e6,
        "OTA1_WHITE_RMS_V": figures["ota1_noise_estimate_sampled_rms_uv"] / 1e6,
        "OTA1_FLICKER_V2": figures["ota1_noise_estimate_flicker_v2"],
        "SEED": seed, "CIRCUIT_EFFECTS": int(circuit),
    }
    return ",".join(f".{name}({value if isinstance(value, int) else repr(float(value))})" for name, value in values.items())


# Model runs

def run_model(folder, overrides, plusargs, name="model"):
    """Compile the model's bench with these parameters and run it; returns its folder."""
    folder = (Path(folder) / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-DYARRIN_MODEL_PARAMS={overrides}", "-o", image, *MODEL],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    ran = subprocess.run(["vvp", "-n", image, *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise BenchError(f"the model's run failed; see {folder / 'vvp.log'}")
    return folder


def tone_run(folder, overrides, vref, amplitude_dbfs=TONE_DBFS, cycles=TONE_CYCLES, name="model_tone"):
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    run = run_model(folder, overrides, [f"+amplitude={amplitude!r}", f"+bin={TONE_BIN}", f"+fft={cycles}",
                                        f"+cycles={cycles}", "+record=record.txt"], name)
    bits = sndr.read_record(run / "record.txt", cycles)
    # the tone is named, since at low levels the largest bin in band can be flicker noise
    return sndr.analyse(bits, tone_hz=TONE_BIN / (cycles * PERIOD)), bits


def read_states(path, cycles):
    """Bits and the first integrator's state before and after the window, from the model's bench."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if not lines[0].startswith("start "):
        raise BenchError(f"{path} does not start with v1 before the window")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != cycles or any(len(row) != 2 or row[0] not in ("0", "1") for row in rows):
        raise BenchError(f"{path} holds {len(rows)} rows, not {cycles} rows of a bit and v1")
    bits = np.array([1.0 if row[0] == "1" else -1.0 for row in rows])
    return bits, float(lines[0].split()[1]), float(rows[-1][1])


def transistor_dc(folder, vdd, start=DC_START, cycles=DC_CYCLES):
    """Bits and v1 of the transistor run over the same window as the model's: from the start-th edge after the release."""
    data = read_wrdata(folder / "dc_run.txt", ["clk", "dout", "rst", "v1", "done"])
    t, clk = data["clk"]
    rising = crossings(t, clk, vdd / 2, +1)
    released = crossings(*data["rst"], vdd / 2, -1)
    if len(released) != 1:
        raise BenchError(f"the integrators were released {len(released)} times")
    first = int(np.searchsorted(rising, released[0]))
    if first + start + cycles - 1 >= len(rising):
        raise BenchError(f"the run holds {len(rising) - first} edges after the release, not {start + cycles}")
    edges = rising[first + start:first + start + cycles]
    levels = np.interp(edges, *data["dout"])
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise BenchError("DOUT is between levels at a sampling edge")
    bits = np.where(levels > vdd / 2, 1.0, -1.0)
    # DONE low late in phase 2 means that the DAC applied nothing while DOUT shows a bit, which the
    # correction by v1 cannot tell from a loop error
    skipped = int(np.sum(np.interp(edges - 20e-9, *data["done"]) < vdd / 2))
    if skipped:
        raise BenchError(f"{skipped} decisions in the window did not hold through phase 2")
    v1_start = float(np.interp(rising[first + start - 1] - 1e-9, *data["v1"]))
    v1_end = float(np.interp(edges[-1] - 1e-9, *data["v1"]))
    return bits, v1_start, v1_end


def corrected_mean(bits, v1_start, v1_end, gain, vref):
    """The window's mean with the first integrator's own change taken out: sum(u - y) = dv1 / g1."""
    return float(np.mean(bits) + (v1_end - v1_start) / (len(bits) * gain * vref))


# Benches

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def tone_bench(corner):
    figures = block_parameters(corner)
    print_figures(figures)
    print("note: the kT/C and OTA noise figures are estimates from .noise with the switches frozen")
    overrides = model_overrides(figures, corner.vref)
    (corner.folder / "model_overrides.txt").write_text(overrides + "\n")
    analysis, _ = tone_run(corner.folder, overrides, corner.vref)
    print_figures({"sndr_db": analysis.sndr_db, "signal_dbfs": analysis.signal_dbfs, "tone_hz": analysis.tone_hz})


def dc_bench(corner):
    figures = block_parameters(corner)
    print_figures(figures)
    gain = figures["cs1_units"] / figures["cf1_units"]

    vvp = ROOT / "build" / "rtl" / "yarrin_sequencer.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make build")
    folder = corner.folder / "dc_run"
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of the path that d_cosim is given, so the image lies in the run folder
    shutil.copyfile(vvp, folder / "seq.vvp")
    folder, log = run_deck(corner, "dc_run.sp", "dc_run", includes=[ROOT / "spice" / "yarrin.spice"])
    print_figures(figures_of(log, ["decision_windows", "windows_opened_with_done_high"], "dc_run.sp"))
    bits, start, end = transistor_dc(folder, corner.vdd)

    overrides = model_overrides(figures, corner.vref)
    (corner.folder / "model_overrides.txt").write_text(overrides + "\n")
    run = run_model(corner.folder, overrides, [f"+dc={DC_INPUT!r}", "+from_release", f"+start={DC_START}",
                                               f"+cycles={DC_CYCLES}", "+states=states.txt"], "model_dc")
    model_bits, model_start, model_end = read_states(run / "states.txt", DC_CYCLES)

    transistor = corrected_mean(bits, start, end, gain, corner.vref)
    model = corrected_mean(model_bits, model_start, model_end, gain, corner.vref)
    print_figures({
        "transistor_mean": float(np.mean(bits)), "model_mean": float(np.mean(model_bits)),
        "transistor_dv1_mv": (end - start) * 1e3, "model_dv1_mv": (model_end - model_start) * 1e3,
        "transistor_corrected_mean": transistor, "model_corrected_mean": model,
        "mean_error": abs(transistor - model),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["tone", "dc"])
    args = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        (tone_bench if args.bench == "tone" else dc_bench)(corner)
    except (BenchError, RecordError, sndr.SndrError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""gm/ID tables of the sg13_lv devices, simulated with ngspice."""

import argparse
import csv
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
TABLE_DIR = REPOSITORY / "build" / "gmid"

COLUMNS = ("l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vdsat")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VGS_STEP = 0.01
DEVICES = ("nmos", "pmos")


class TableError(ValueError):
    """A gm/ID table or simulation that cannot be trusted."""


def _numeric(rows, path):
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return data


@dataclass(frozen=True)
class Corner:
    name: str
    mos_section: str
    vdd: float
    temperature: float
    passives: str


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 27.0, "typ"),
    "ss_cold": Corner("ss_cold", "mos_ss", 1.08, -40.0, "wcs"),
    "ss_hot": Corner("ss_hot", "mos_ss", 1.08, 105.0, "wcs"),
    "ff_hot": Corner("ff_hot", "mos_ff", 1.32, 105.0, "bcs"),
    "ff_lv_hot": Corner("ff_lv_hot", "mos_ff", 1.08, 105.0, "bcs"),
}

# PSP operating-point outputs of the device inside the kit's subcircuit
QUANTITIES = ("gm", "gds", "cgg", "cgsol", "cgdol", "vdss")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise TableError(f"no ngspice setup of ihp-sg13g2 under {root}")
    return kit


def write_spiceinit(folder):
    kit = pdk_root()
    models = sorted((kit / "osdi").glob("*.osdi"))
    if not models:
        raise TableError(f"no OSDI models in {kit / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {model}" for model in models]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def instance_vector(index, device, quantity):
    return f"@n.xm{index}.nsg13_lv_{device}[{quantity}]"


def write_deck(device, corner, folder):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}")
    kit = pdk_root()
    sign = 1.0 if device == "nmos" else -1.0
    vdd = corner.vdd
    lines = [
        f"* gm/ID sweep of sg13_lv_{device} at {corner.name}",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} {corner.mos_section}",
        f".temp {corner.temperature:g}",
        "Vg g 0 0",
    ]

    # one device a length, each with its own drain source to read the current
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"Vd{index} d{index} 0 {sign * vdd / 2:g}")
        lines.append(f"XM{index} d{index} g 0 0 sg13_lv_{device} w={WIDTH_UM:g}u l={length:g}u")

    vectors = []
    for index in range(1, len(LENGTHS_UM) + 1):
        vectors.append(f"i(Vd{index})")
        vectors += [instance_vector(index, device, quantity) for quantity in QUANTITIES]
    points = round(vdd / VGS_STEP)
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc Vg 0 {sign * points * VGS_STEP:.4f} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {device}_{corner.name}.out " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    deck = Path(folder) / f"{device}_{corner.name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, points + 1


def run_deck(deck):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on the PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
        capture_output=True, text=True, timeout=600,
    )
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    output = deck.with_suffix(".out")
    if not output.exists():
        raise TableError(f"ngspice wrote no {output.name}, see {log}")
    return output


def parse_sweep(path, device, points):
    text = Path(path).read_text().split("\n")
    header = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    expected = ["v-sweep"]
    for index in range(1, len(LENGTHS_UM) + 1):
        expected.append(f"i(Vd{index})".lower())
        expected += [instance_vector(index, device, q) for q in QUANTITIES]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise TableError(f"{path}: unexpected vectors {header}")
    if len(rows) != points or any(len(row) != len(expected) for row in rows):
        raise TableError(f"{path}: expected {points} rows of {len(expected)} values")
    return _numeric(rows, path)


def sweep_to_rows(data, corner):
    rows = []
    width = len(QUANTITIES) + 1
    for index, length in enumerate(LENGTHS_UM):
        block = data[:, 1 + index * width: 1 + (index + 1) * width]
        current = np.abs(block[:, 0])
        gm, gds, cgg, cgsol, cgdol, vdss = (np.abs(block[:, k]) for k in range(1, width))
        for k in range(data.shape[0]):
            if current[k] <= 0 or gds[k] <= 0:
                raise TableError(f"zero current or output conductance at L = {length} um")
            capacitance = cgg[k] + cgsol[k] + cgdol[k]
            rows.append((
                length, abs(data[k, 0]), corner.vdd / 2, current[k] / WIDTH_UM,
                gm[k] / current[k], gm[k] / gds[k], gm[k] / (2 * math.pi * capacitance), vdss[k],
            ))
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def generate(device, corner_name, folder=TABLE_DIR):
    if corner_name not in CORNERS:
        raise TableError(f"unknown corner {corner_name!r}")
    corner = CORNERS[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck, points = write_deck(device, corner, folder)
    data = parse_sweep(run_deck(deck), device, points)
    path = folder / f"{device}_{corner.name}.csv"
    write_table(sweep_to_rows(data, corner), path)
    read_table(path)
    return path


def read_table(path):
    """Read a table into a dict of column arrays, refusing anything malformed."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    body = [line for line in lines[1:] if line]
    if len(body) < 2 or any(len(line) != len(COLUMNS) for line in body):
        raise TableError(f"{path}: rows must hold {len(COLUMNS)} values")
    data = _numeric(body, path)
    if np.any(data[:, 3] <= 0) or np.any(data[:, 4] <= 0):
        raise TableError(f"{path}: current density and gm/ID must be positive")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def lookup(table, l_um, gm_id):
    """Current density, VGS, gain, fT and vdsat at one length and a target gm/ID.

    The answer is the crossing at the highest VGS, on the strong-inversion side of
    the gm/ID peak. Leakage bends gm/ID near VGS = 0, so the peak itself is no
    reliable boundary."""
    rows = np.isclose(table["l_um"], l_um, rtol=0, atol=1e-9)
    if not np.any(rows):
        raise TableError(f"no rows at L = {l_um} um")
    order = np.argsort(table["vgs"][rows])
    columns = {name: values[rows][order] for name, values in table.items()}
    ratio = columns["gm_id"]
    above = np.nonzero(ratio >= gm_id)[0]
    if len(above) == 0:
        raise TableError(f"gm/ID never reaches {gm_id} at L = {l_um} um")
    k = int(above[-1])
    if k == len(ratio) - 1:
        raise TableError(f"gm/ID {gm_id} is below the sweep at L = {l_um} um")
    fraction = (ratio[k] - gm_id) / (ratio[k] - ratio[k + 1])
    result = {"l_um": float(l_um), "gm_id": float(gm_id)}
    for name in ("vgs", "id_per_um", "gm_gds", "ft_hz", "vdsat"):
        values = columns[name]
        result[name] = float(values[k] + fraction * (values[k + 1] - values[k]))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv MOS with ngspice")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to simulate (repeatable, all when absent)")
    parser.add_argument("--device", action="append", choices=DEVICES)
    parser.add_argument("--out", type=Path, default=TABLE_DIR)
    options = parser.parse_args(arguments)
    for corner in options.corner or list(CORNERS):
        for device in options.device or DEVICES:
            print(generate(device, corner, options.out))


if __name__ == "__main__":
    main()

"""Table of the crossing runs for doc/crossings.md, from the values that `signoff sim` leaves."""

import argparse
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(ValueError):
    pass


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_runs(folder, figures, corners):
    """{(row, corner): (value, unit, "")} from the logs of each run that signoff sim left in folder.

    figures maps each row to (bench, name, unit). A run that printed no such figure is left out;
    a figure that is printed but is no number fails.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder} is missing")
    found = {}
    for row, (bench, name, unit) in figures.items():
        for corner in corners:
            for log in ("run.log", "post.log"):
                path = folder / bench / corner / log
                if not path.is_file():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match and match[1] == name:
                        try:
                            found[row, corner] = (float(match[2]), unit, "")
                        except ValueError:
                            raise TableError(f"{path}: {name} reads {match[2]!r}") from None
    return found


def read_rows(*configs, benches=None):
    """{name: (min, max, about)} of every [[spec]] in the configurations and what they include.

    With benches given, only the rows that a crossing can judge: those of these benches that hold at
    every corner, with no mismatch samples and no crossing of their own.
    """
    rows = {}
    for config in configs:
        text = tomllib.loads(Path(config).read_text())
        if "include" in text:
            rows |= read_rows(ROOT / text["include"], benches=benches)
        for spec in text.get("spec", []):
            if benches is not None and (spec["figure"].split(".")[0] not in benches
                                        or {"corners", "at", "samples"} & set(spec)):
                continue
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("about", ""), spec["figure"], spec.get("unit", ""))
    return rows


def read_corners(config):
    text = tomllib.loads(Path(config).read_text())
    return [corner for corner in text.get("corner", [])]


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts)


def holds(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(values, rows, corners, run):
    names = [corner["name"] for corner in corners]
    lines = ["# Crossings", "",
             "The locked corners pair slow devices with low supply and worst-case passives, and fast "
             "devices with high supply and best-case passives. The crossings below are the other "
             "combinations that the specification's ranges allow. Each block's shortest bench was run "
             "once at each of them, outside CI, with the drawn leaves of the first integrator extracted "
             "and the other blocks on their schematics.", "",
             "| Crossing | Process | VDD (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    lines += ["", f"Figures of {run}. A cell marked with an asterisk misses its row, and one that reads "
              "no value is a run that printed no figure, such as a bench whose operating-point check "
              "failed.", "",
              "| Row | Limit | Unit | " + " | ".join(names) + " |",
              "|---|---|---|" + "---|" * len(names)]
    misses = []
    unknown = sorted({row for row, _ in values} - set(rows))
    if unknown:
        raise TableError(f"row {unknown[0]} is in no configuration")
    for row in sorted(rows):
        low, high = rows[row][:2]
        cells, unit = [], ""
        for name in names:
            if (row, name) not in values:
                cells.append("no value")
                misses.append(f"{row} at {name} (no value)")
                continue
            value, unit, _ = values[row, name]
            mark = "" if holds(value, low, high) else "*"
            if mark:
                misses.append(f"{row} at {name} ({value:.4g} {unit})")
            cells.append(f"{value:.4g}{mark}")
        lines.append(f"| `{row}` | {limit_text(low, high)} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    if misses:
        lines.append("Missed at a crossing: " + "; ".join(misses) + ".")
    else:
        lines.append("Every row that was run holds at every crossing.")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of the crossing run")
    parser.add_argument("--config", default=str(ROOT / "crossings" / "yarrin_crossings.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--benches", nargs="+", required=True, help="the benches that the run held")
    parser.add_argument("--commit", help="the commit that was run, when the tree has moved on since")
    args = parser.parse_args(argv)
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "an uncommitted tree"
    corners = [corner for corner in read_corners(args.config)]
    rows = read_rows(args.config, benches=set(args.benches))
    figures = {row: (*rows[row][3].split(".", 1), rows[row][4]) for row in rows}
    values = read_runs(args.folder, figures, [corner["name"] for corner in corners])
    text, misses = table(values, rows, corners,
                         f"`make crossings` on commit {commit} ({date.today().isoformat()})")
    Path(args.out).write_text("<!-- Generated by `python -m yarrin.crossings`; do not edit. -->\n" + text)
    print(f"{args.out}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())

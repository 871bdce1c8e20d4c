"""Reduce Magic's extraction of a drawn cell to the netlist that the benches simulate.

Magic writes every drawn finger as its own transistor and every MIM unit as its own capacitor,
each MIM with its own 55 mohm plate resistor and inner node. The benches then spend their time
on hundreds of identical devices. This writes the same circuit with

- parallel transistors of one size (same model, gate, bulk, w, l and ng, drain and source on the
  same two nets in either order) as one instance of the kit's transistor with m of them, each
  with the mean drain and source areas and perimeters, taken side by side and turned where a
  finger is drawn the other way round. m, not ng: in the kit's PSP model one device of ng
  fingers has about a third less gate-drain capacitance than as many one-finger devices, which
  is what Magic extracts (37% less in tests/test_reduce.py at tt), while m gives the same
  currents and capacitances as the fingers drawn one by one,
- transistors with all four terminals on one net, and MIM units with both plates on one net (the
  dummies), dropped: they carry no current and their capacitances join a net to itself,
- parallel MIM units of one size on the same plates as one instance with m units,

and keeps every wiring capacitor as Magic wrote it.

    python -m yarrin.reduce build/extracted/yarrin_ota.spice build/reduced/yarrin_ota.spice
"""

import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number such as 11.95u or 1.9p."""
    text = text.strip().lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def spice(value):
    return f"{value:.6g}"


def split_params(words):
    params = OrderedDict()
    for word in words:
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def reduce_netlist(lines):
    """Return the reduced lines and a count of what was merged."""
    head, tail, mos, caps = [], [], OrderedDict(), OrderedDict()
    other = []
    stats = {"mos_in": 0, "mos_out": 0, "mos_dropped": 0, "cap_in": 0, "cap_out": 0, "cap_dropped": 0}
    for line in lines:
        words = line.split()
        if line.strip().startswith("+"):
            raise ValueError(f"continuation lines are not read: {line!r}")
        if not words or not words[0].upper().startswith("X"):
            if line.lower().startswith(".ends"):
                tail.append(line)
            elif mos or caps or other:
                other.append(line)
            else:
                head.append(line)
            continue
        names = [w for w in words[1:] if "=" not in w]
        params = split_params([w for w in words[1:] if "=" in w])
        model = names[-1]
        nodes = names[:-1]
        if model in MOS and len(nodes) == 4 and "m" not in params:
            stats["mos_in"] += 1
            d, g, s, b = nodes
            if d == g == s == b:
                stats["mos_dropped"] += 1
                continue
            ng = int(round(float(params.get("ng", "1"))))
            key = (model, g, b, frozenset((d, s)), params["l"], params["w"], ng)
            entry = mos.get(key)
            area = {k: number(params.get(k, "0")) for k in ("ad", "as", "pd", "ps")}
            if entry is None:
                mos[key] = {"d": d, "s": s, "g": g, "b": b, "model": model, "l": params["l"],
                            "w": params["w"], "ng": ng, "count": 1, **area, "extra": {k: v for k, v in params.items()
                                                                if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")}}
            else:
                entry["count"] += 1
                same = d == entry["d"]
                entry["ad"] += area["ad"] if same else area["as"]
                entry["as"] += area["as"] if same else area["ad"]
                entry["pd"] += area["pd"] if same else area["ps"]
                entry["ps"] += area["ps"] if same else area["pd"]
        elif model == "cap_cmim" and len(nodes) == 2 and "m" not in params:
            stats["cap_in"] += 1
            if nodes[0] == nodes[1]:
                stats["cap_dropped"] += 1
                continue
            key = (nodes[0], nodes[1], params.get("w"), params.get("l"))
            caps[key] = caps.get(key, 0) + 1
        else:
            other.append(line)
    out = list(head)
    for i, e in enumerate(mos.values()):
        # m on the kit's transistor multiplies one finger; the areas and perimeters are each
        # finger's mean, which the junction model takes linearly
        n = e["count"]
        extra = " ".join(f"{k}={v}" for k, v in e["extra"].items())
        mult = f" m={n}" if n > 1 else ""
        out.append(f"XR{i} {e['d']} {e['g']} {e['s']} {e['b']} {e['model']} w={e['w']} l={e['l']} "
                   f"ng={e['ng']} ad={spice(e['ad'] / n)} as={spice(e['as'] / n)} pd={spice(e['pd'] / n)} "
                   f"ps={spice(e['ps'] / n)}{mult} {extra}".rstrip())
    stats["mos_out"] = len(mos)
    for i, ((plus, minus, w, l), count) in enumerate(caps.items()):
        # m on the kit's cap_cmim multiplies its plate capacitor and divides its plate resistor
        mult = f" m={count}" if count > 1 else ""
        out.append(f"XM{i} {plus} {minus} cap_cmim w={w} l={l}{mult}")
    stats["cap_out"] = len(caps)
    out.extend(other)
    out.extend(tail)
    return out, stats


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    out, stats = reduce_netlist(lines)
    if stats["mos_in"] == 0:
        sys.exit(f"{source}: no transistors read")
    note = (f"* Generated by yarrin/reduce.py from {source.name}: {stats['mos_in']} transistors to "
            f"{stats['mos_out']} ({stats['mos_dropped']} shorted dropped), {stats['cap_in']} MIM units "
            f"to {stats['cap_out']} instances ({stats['cap_dropped']} shorted dropped); wiring capacitors "
            f"as extracted")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([note] + out) + "\n")
    print(note[2:])


if __name__ == "__main__":
    main(sys.argv)

import os
import shutil
import subprocess

import pytest

from yarrin.reduce import reduce_netlist

FINGER = "sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0"
TURNED = "sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0"


def fingers(count):
    """count fingers between d and s, every second one drawn the other way round."""
    return [f"X{i} d g s b {FINGER}" if i % 2 == 0 else f"X{i} s g d b {TURNED}" for i in range(count)]


def test_fingers_become_one_instance_with_mean_areas():
    lines = [".subckt c d g s b"] + fingers(4) + [
        "X9 d g2 s b " + FINGER,
        "X10 b b b b " + FINGER,
        "X11 d s cap_cmim l=10u w=10u", "X12 s d cap_cmim l=10u w=10u", "X13 d s cap_cmim l=10u w=10u",
        "X14 b b cap_cmim l=10u w=10u",
        "Cw0 d s 1e-15", ".ends"]
    out, stats = reduce_netlist(lines)
    mos = [x for x in out if x.startswith("XR")]
    assert stats == {"mos_in": 6, "mos_out": 2, "mos_dropped": 1, "cap_in": 4, "cap_out": 2, "cap_dropped": 1}
    # drain d takes 1.9p from each finger, whichever way it is drawn
    assert mos[0].split()[1:5] == ["d", "g", "s", "b"]
    assert "ad=1.9e-12 as=3.4e-12 pd=1.038e-05 ps=2.068e-05 m=4" in mos[0]
    assert " m=" not in mos[1] and " g2 " in mos[1]
    assert "XM0 d s cap_cmim w=10u l=10u m=2" in out and "XM1 s d cap_cmim w=10u l=10u" in out
    assert out[-2:] == ["Cw0 d s 1e-15", ".ends"]


def test_unread_lines_fail():
    with pytest.raises(ValueError, match="continuation"):
        reduce_netlist([".subckt c a b", "X1 a b a a " + FINGER, "+ nf=2", ".ends"])


def simulate(tmp_path, name, devices):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([
        name, ".lib cornerMOSlv.lib mos_tt",
        "Vd d 0 0.6 ac 1", "Vg g 0 0.7", "Vs s 0 0.1", "Vb b 0 0",
        *devices,
        ".ac lin 1 10meg 10meg", ".control", "run",
        "print real(i(Vd)) imag(i(Vd)) imag(i(Vg))", ".endc", ".end"]) + "\n")
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), tmp_path)
    text = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True,
                          text=True).stdout
    values = [float(line.split("=")[1]) for line in text.splitlines()
              if line.startswith(("real(", "imag("))]
    assert len(values) == 3, text
    return values


@pytest.mark.ngspice
def test_reduced_fingers_simulate_as_drawn(tmp_path):
    # fails rather than skips without ngspice or the kit
    assert shutil.which("ngspice")
    drawn = fingers(40)
    reduced, _ = reduce_netlist(drawn)
    one = simulate(tmp_path, "drawn", drawn)
    other = simulate(tmp_path, "reduced", reduced)
    for a, b in zip(one, other):
        assert b == pytest.approx(a, rel=1e-6)
    # one device of 40 fingers, as a schematic writes it, is not the same: less gate-drain charge
    grouped = simulate(tmp_path, "grouped", [
        "XB d g s b sg13_lv_nmos w=400u l=0.5u ng=40 ad=76p as=136p pd=415.2u ps=827.2u pre_layout=0"])
    assert grouped[0] == pytest.approx(one[0], rel=1e-6)
    assert grouped[2] < 0.7 * one[2]

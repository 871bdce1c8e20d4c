import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path("tests/rtl/run_sequencer.sh")
FAULT = Path("tests/faults/sequencer_sync_no_async_clear.patch")


def need_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"


def copy_repo(tmp_path):
    copy = tmp_path / "repo"
    for part in ["rtl", "model", "tests/rtl", "tests/faults"]:
        shutil.copytree(ROOT / part, copy / part)
    return copy


def run_script(root, run_dir):
    need_icarus()
    run_dir.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run(["bash", str(root / SCRIPT)], cwd=root, env=env, capture_output=True, text=True)


def figures(stdout):
    found = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))
    return {name: int(value) for name, value in found.items()}


# real design
def test_bench_and_reset_test_pass(tmp_path):
    run = run_script(ROOT, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"], run.stdout
    log = (tmp_path / "run/tb_sequencer.log").read_text()
    assert int(re.search(r"^checks = (\d+)$", log, re.M)[1]) >= 500
    assert len(re.findall(r"^FAIL", log, re.M)) == 0
    reset_log = (tmp_path / "run/tb_sequencer_reset.log").read_text()
    assert int(re.search(r"^samples = (\d+)$", reset_log, re.M)[1]) >= 100


# planted fault and slips of the same kind
def test_fault_patch_is_caught(tmp_path):
    copy = copy_repo(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(copy / FAULT)], cwd=copy, check=True, capture_output=True)
    run = run_script(copy, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["failures"] > 0
    assert found["unknown_outputs"] > 0


@pytest.mark.parametrize("old, new", [
    ("SETTLE_CYCLES = 56", "SETTLE_CYCLES = 55"),
    ("RESET_CYCLES  = 26", "RESET_CYCLES  = 27"),
    ("    always_ff @(posedge clk) begin", "    always_ff @(negedge clk) begin"),
    ("assign int_reset = reset_q | ~en_sync;", "assign int_reset = reset_q;"),
])
def test_rtl_slips_are_caught(tmp_path, old, new):
    copy = copy_repo(tmp_path)
    rtl = copy / "rtl/yarrin_sequencer.sv"
    text = rtl.read_text()
    assert text.count(old) == 1
    rtl.write_text(text.replace(old, new))
    run = run_script(copy, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["failures"] > 0


def test_unsettled_loop_is_caught(tmp_path):
    # half the reference moves the mean for +0.15 V to 0.75, outside the settling window
    need_icarus()
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DYARRIN_MODEL_PARAMS=.VREF(0.3)", "-o", image,
                    ROOT / "tests/rtl/tb_sequencer.sv", ROOT / "rtl/yarrin_sequencer.sv",
                    ROOT / "model/yarrin_model.sv"], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    assert "FAIL VALID rose before the loop settled" in run.stdout
    assert int(re.search(r"^failures = (\d+)$", run.stdout, re.M)[1]) > 0


# broken inputs
def test_missing_rtl_fails(tmp_path):
    copy = copy_repo(tmp_path)
    (copy / "rtl/yarrin_sequencer.sv").unlink()
    run = run_script(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_garbled_rtl_fails(tmp_path):
    copy = copy_repo(tmp_path)
    rtl = copy / "rtl/yarrin_sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    run = run_script(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "failures =" not in run.stdout


@pytest.mark.parametrize("bench, old, new, figure", [
    ("tests/rtl/tb_sequencer_reset.sv", '$display("unknown_outputs', '$display("unknown outputs', "unknown_outputs ="),
    ("tests/rtl/tb_sequencer.sv", "        $finish;", '        $fatal(1, "stop");', "failures ="),
], ids=["missing figure line", "crashed bench"])
def test_broken_bench_fails(tmp_path, bench, old, new, figure):
    copy = copy_repo(tmp_path)
    path = copy / bench
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    run = run_script(copy, tmp_path / "run")
    assert run.returncode != 0
    assert figure not in run.stdout

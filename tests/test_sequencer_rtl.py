import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_wake_up_and_power_down_cases(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, ROOT / "tests/rtl/tb_sequencer.sv", ROOT / "rtl/yarrin_sequencer.sv"],
                   check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    tally = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert tally, run.stdout
    assert int(tally[2]) == 0, run.stdout
    assert int(tally[1]) >= 7

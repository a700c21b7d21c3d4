import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_rtl_smoke(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the sequencer smoke test cannot run")
    image = tmp_path / "smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_smoke_tb", "-o", str(image),
                    str(ROOT / "rtl/sequencer.sv"), str(ROOT / "rtl/sequencer_smoke_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert found, f"the smoke test printed no failure count:\n{done.stdout[-2000:]}"
    assert found[-1] == "0", done.stdout[-2000:]

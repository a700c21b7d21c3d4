import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_rtl_smoke():
    # the Makefile's own target compiles and runs the Icarus smoke test, and fails unless it counts no failure
    done = subprocess.run(["make", "-s", "sequencer-smoke"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert found, f"the smoke test printed no failure count:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    assert found[-1] == "0" and done.returncode == 0, done.stdout[-2000:]

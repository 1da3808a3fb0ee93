import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ["power_up", "en_pulse", "residual", "after_ready", "reset"]
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


@pytest.mark.parametrize("case", CASES)
def test_logic_case(case):
    image = f"build/logic/{case}.vvp"
    subprocess.run(["make", "-s", "-f", "rtl.mk", image], cwd=ROOT, check=True)
    run = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    closing = CLOSING.findall(run.stdout)
    assert closing, f"{case} printed no closing line"
    passed, failed = (int(count) for count in closing[-1])
    failures = [line for line in run.stdout.splitlines() if line.startswith("fail at")]
    assert passed > 0
    assert failed == 0, f"{case}: {failed} failed, first: " + "; ".join(failures[:5])

# ------------------------------------------------------------------------------
# test_cosim.py  ·  search logic under ngspice d_cosim
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "cosim" / "furl_search.vvp"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_smoke_deck_steps_the_cap_code():
    assert IMAGE.is_file(), "build the image first with 'make cosim'"
    done = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = figures(done.stdout)
    assert found["cap16_us"] < found["cap32_us"]
    assert found["az_third_us"] > 0 and found["strobe_first_us"] > 0 and found["sample_second_us"] > 0
    assert found["dac_code"] == 128

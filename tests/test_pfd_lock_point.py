# Lock point of the pfd bench

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pfd.sp"
START = "* find where the net charge crosses zero"
END = 'echo "lock_point_ps = $&lock_point_ps"'

# the bench's phase errors in ps
ERRORS = [-2000, -1500, -1200, -1000, -800, -500, -200, 0, 200, 500, 1000, 2000]


def lock_block():
    """Return the bench's own zero-crossing step, from its comment to its echo."""
    text = BENCH.read_text()
    first = text.index(START)
    last = text.index(END, first) + len(END)
    return text[first:last]


def run_block(tmp_path, charge):
    """Run the step on one charge curve in ngspice; return lock_point_ps and missing."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    # offset the values by 3000 as the bench does, because compose reads a leading minus as a subtraction
    lines = ["lock point test", ".control", "let missing = 0"]
    lines.append("compose errs values " + " ".join(str(e + 3000) for e in ERRORS))
    lines.append("let errs = errs - 3000")
    lines.append("compose charge values " + " ".join(f"{q + 3000:.6f}" for q in charge))
    lines.append("let charge = charge - 3000")
    lines.append("let npts = length(errs)")
    lines.append(lock_block())
    lines += ['echo "missing = $&missing"', "quit 0", ".endc", "r1 a 0 1", ".end", ""]
    deck = tmp_path / "lock.sp"
    deck.write_text("\n".join(lines))
    print(f"lock point: running {len(charge)} points", flush=True)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error", log), log[-2000:]
    lock = re.search(r"^lock_point_ps = (\S+)", log, re.M)
    missing = re.search(r"^missing = (\S+)", log, re.M)
    assert lock and missing, log[-2000:]
    return float(lock.group(1)), float(missing.group(1))


def test_lock_point_of_a_line(tmp_path):
    # 50 fC/ns through zero at -1.0 ns, the offset source at code 39
    charge = [0.05 * (e + 1000) for e in ERRORS]
    lock, missing = run_block(tmp_path, charge)
    assert lock == pytest.approx(-1000, abs=1)
    assert missing == 0


def test_lock_point_between_points(tmp_path):
    # zero at +350 ps, between two sweep points, with a gain of 25 fC/ns
    charge = [0.025 * (e - 350) for e in ERRORS]
    lock, missing = run_block(tmp_path, charge)
    assert lock == pytest.approx(350, abs=1)
    assert missing == 0


def test_falling_curve_has_no_lock_point(tmp_path):
    # a pump of the wrong sign falls through zero and must not give a lock point
    charge = [-0.05 * (e + 1000) for e in ERRORS]
    lock, missing = run_block(tmp_path, charge)
    assert lock > 5000
    assert missing == 1


def test_curve_without_zero_is_missing(tmp_path):
    charge = [0.05 * (e + 3000) for e in ERRORS]
    lock, missing = run_block(tmp_path, charge)
    assert lock > 5000
    assert missing == 1

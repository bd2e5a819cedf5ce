"""Ring sweep's reading of ngspice logs"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_sweep  # noqa: E402

RECOVERED = [
    "Note: Starting dynamic gmin stepping",
    "Warning: singular matrix:  check node q.xvco.xbufdiv.xqp.qnpn13g2#baseBI",
    "",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
]

FAILED = [
    "Note: Starting dynamic gmin stepping",
    "Warning: singular matrix:  check node q.xvco.xbufdiv.xqp.qnpn13g2#baseBI",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Warning: True gmin stepping failed",
    "Note: Starting source stepping",
    "Warning: source stepping failed",
]


def test_recovered_operating_point_is_no_fault():
    assert ring_sweep.log_faults(RECOVERED) == []


def test_failed_operating_point_is_a_fault():
    assert ring_sweep.log_faults(FAILED) == [FAILED[1]]


def test_singular_matrix_in_transient_is_a_fault():
    lines = ["Warning: singular matrix:  check node tap_p0", "doAnalyses: TRAN:  Timestep too small"]
    assert ring_sweep.log_faults(lines) == lines


def test_other_faults_stay():
    assert ring_sweep.log_faults(["Error: no such vector vout"]) == ["Error: no such vector vout"]


def test_recovery_behind_model_debug_lines_is_no_fault():
    debug = ["OSDI(debug) n.xvco.xvtoi.xrs.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"] * 12
    lines = RECOVERED[:2] + debug + RECOVERED[2:]
    assert ring_sweep.log_faults(lines) == []


def test_failure_behind_model_debug_lines_is_a_fault():
    debug = ["OSDI(debug) n.xvco.xvtoi.xrs.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"] * 12
    lines = FAILED[:2] + debug + FAILED[2:]
    assert ring_sweep.log_faults(lines) == [FAILED[1]]

# Start values of the refspur bench

import importlib.util
import re
from pathlib import Path

import pytest

from nundax.loop_metrics import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("refspur", ROOT / "benches" / "refspur.py")
refspur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(refspur)

NAMES = ["time", "v(vctrl)", "v(xfilter.c1_top)", "v(xfilter.xc1.1)", "v(xfilter.xc2.1)", "v(xcp.dump)",
         "v(xcp.xcdump.1)", "v(vdda)", "v(vtail)", "v(vbn)", "v(xbias.xqrep.qnpn13g2#collci)", "i(vdda)"]


def raw_file(path, points):
    """Write an ascii raw file in ngspice's layout, one list of values a point."""
    lines = ["Title: refspur start", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for number, point in enumerate(points):
        lines.append(f" {number}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")


def point(time, vctrl, dump):
    return [time, vctrl, vctrl - 0.08, vctrl - 0.08, vctrl, dump, dump, 2.5, 1.4, 0.962, 1.2, -0.04]


def test_state_is_the_last_point_without_driven_nodes(tmp_path):
    print("two points, the second one kept, supplies and inner device nodes left out")
    path = tmp_path / "startup_state.raw"
    raw_file(path, [point(0.0, 1.19, 1.18), point(1e-6, 1.33, 1.326)])
    state = refspur.final_state(path)
    assert state["vctrl"] == pytest.approx(1.33)
    assert state["xcp.dump"] == pytest.approx(1.326)
    assert state["vbn"] == pytest.approx(0.962)
    for name in ("vdda", "vtail", "time"):
        assert name not in state
    assert not any(re.search(r"[#()]", name) for name in state)


def test_a_cut_last_point_is_refused(tmp_path):
    print("the last point lacks its final value")
    path = tmp_path / "startup_state.raw"
    raw_file(path, [point(0.0, 1.19, 1.18), point(1e-6, 1.33, 1.326)])
    path.write_text("\n".join(path.read_text().rstrip("\n").split("\n")[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        refspur.final_state(path)


def test_warm_start_moves_the_filter_and_the_dump_node_alike():
    print("filter set to the lock point, dump node moved by the same step")
    state = {"vctrl": 1.33, "xfilter.c1_top": 1.25, "xfilter.xc1.1": 1.25, "xfilter.xc2.1": 1.33,
             "xcp.dump": 1.326, "xcp.xcdump.1": 1.326, "vbn": 0.962}
    values = refspur.warm_start(state, 1.1874)
    for node in refspur.FILTER_NODES:
        assert values[node] == pytest.approx(1.1874)
    for node in refspur.DUMP_NODES:
        assert values[node] == pytest.approx(1.326 - (1.33 - 1.1874))
    assert values["vbn"] == pytest.approx(0.962)


def test_every_tail_collector_sits_on_the_tail_supply():
    print("the stand-in tails on vbn draw from vtail, never from vdda")
    deck = (ROOT / "benches" / "refspur.sp").read_text()
    tails = re.findall(r"^xqt\d+ (\S+) vbn ", deck, flags=re.M)
    assert len(tails) == 16
    assert set(tails) == {"vtail"}
    assert "vtail" in refspur.DRIVEN


def test_a_stopped_run_goes_again_at_the_next_step(monkeypatch):
    print("ngspice stops above 10 ps, so the run ends at 10 ps after one retry")
    steps = []

    def run(self, name, *, step, **settings):
        steps.append(step)
        if step > 10e-12:
            raise MeasurementError(f"ngspice stopped in the {name} run")
        return {"step": step}

    monkeypatch.setattr(refspur.Runner, "run", run)
    runner = object.__new__(refspur.Runner)
    assert runner.run_stepped("trial1", (20e-12, 10e-12), stop=61e-9)["step"] == 10e-12
    assert steps == [20e-12, 10e-12]

    print("a stop at the finest step is passed on")
    steps.clear()
    with pytest.raises(MeasurementError):
        runner.run_stepped("startup", (500e-12, 50e-12, 20e-12), stop=1e-6)
    assert steps == [500e-12, 50e-12, 20e-12]

#!/usr/bin/env python3
"""Logic flow bench and gate-level check"""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

DESIGN = "nundax_logic"
CORNERS = ("slow", "fast")
GATE_CASES = ("lock_22p4", "lock_25p6")

# Internal signals that the testbenches read, as the name that a testbench uses, the block
# instance that holds it, its name there and its width. Synthesis keeps the blocks apart, so
# each is a port of its block or a register inside it. The trace-only signals are left
# unknown at gate level, because synthesis merges them away.
PROBES = (
    ("state", "sequencer", "state", 3),
    ("n_word", "sequencer", "n_word", 21),
    ("word_div", "word_handshake", "target_data", 22),
    ("band_override", "registers", "band_override", 1),
    ("lost_set", "sequencer", "lost_set", 1),
    ("sequencer.upper", "sequencer", "upper", 1),
    ("lock_detect.good_windows", "lock_detect", "good_windows", 4),
)
TRACE_ONLY = (
    ("lock_detect.window_end", 1),
    ("lock_detect.sum", 8),
    ("lock_detect.sum_next", 17),
)

MODULE = re.compile(r"^module\s+(\\\S+|\w+)\s*\((.*?)\);(.*?)^endmodule", re.M | re.S)
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\\\S+|\w+)\s+(\w+)\s*\(", re.M)
FLOP = re.compile(r"^\s*sg13g2_\w+\s+\\(\w+)(?:\[(\d+)\])?\$_(\w+?)_\s+\(", re.M)
REFERENCE = re.compile(r"\bdut((?:\.\w+)+)")
SLACKS = re.compile(r"(\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)")


class FlowError(Exception):
    pass


def run_flow(work):
    """Run the flow from a clean folder and return its wall and CPU seconds."""
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    print(f"flow: running flow/run.sh in {work}, log in {log.name}", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    begun = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - begun
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    if done.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with exit code {done.returncode}:\n{tail}")
    print(f"flow: done in {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    return wall, cpu


def metrics(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path.name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} does not parse: {error}") from error


def figure(table, key, source):
    value = table.get(key)
    if not isinstance(value, (int, float)):
        raise FlowError(f"{source} has no number under {key}")
    return value


def read_reports(work):
    """Worst slacks at each corner after the final extraction, and what routing left."""
    logs = work / "logs/ihp-sg13g2" / DESIGN / "base"
    slacks = work / "reports/ihp-sg13g2" / DESIGN / "base/6_corner_slacks.txt"
    if not slacks.is_file():
        raise FlowError(f"the flow left no {slacks.name}")
    found = {}
    for line in slacks.read_text().splitlines():
        match = SLACKS.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{slacks.name} has a line that does not parse: {line!r}")
        found[f"setup_{match.group(1)}"] = float(match.group(2))
        found[f"hold_{match.group(1)}"] = float(match.group(3))
    missing = [corner for corner in CORNERS if f"setup_{corner}" not in found]
    if missing:
        raise FlowError(f"{slacks.name} has no slack at the {', '.join(missing)} corner")

    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    found["route_violations"] = int(figure(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    found["cells"] = int(figure(final, "finish__design__instance__count__stdcell", "6_report.json"))
    found["area_um2"] = figure(final, "finish__design__instance__area__stdcell", "6_report.json")
    return found


def probe(modules, instances, instance, signal, width):
    """An expression for one signal of a block: its port, or its register's flops."""
    block = instances.get(instance)
    if block is None:
        raise FlowError(f"the netlist has no block instance {instance}")
    ports = {name: int(high or 0) + 1 for _, high, name in PORT.findall(modules[block])}
    if ports.get(signal) == width:
        return f"gates.{instance}.{signal}"

    # a register that resets to 1 is kept inverted in a flop that resets to 0
    bits = {}
    for register, bit, kind in FLOP.findall(modules[block]):
        if register == signal:
            inverted = re.search(r"_[PN][PN]1", f"_{kind}") is not None
            name = f"\\{register}{'' if bit == '' else f'[{bit}]'}$_{kind}_ "
            bits[int(bit or 0)] = f"{'~' if inverted else ''}gates.{instance}.{name}.Q"
    missing = [str(bit) for bit in range(width) if bit not in bits]
    if missing:
        raise FlowError(f"block {instance} has neither a port {signal} nor flops for its bits {', '.join(missing)}")
    return "{" + ", ".join(bits[bit] for bit in reversed(range(width))) + "}"


def wrapper(netlist, testbenches):
    """The netlist's top module under another name, and a nundax_logic around it that carries
    the internal signals that the testbenches read."""
    text = netlist.read_text()
    modules = {match.group(1): match.group(3) for match in MODULE.finditer(text)}
    if DESIGN not in modules:
        raise FlowError(f"no module {DESIGN} in {netlist.name}")
    ports = PORT.findall(modules[DESIGN])
    instances = {name: block for block, name in INSTANCE.findall(modules[DESIGN]) if block in modules}

    # every signal that the testbenches read inside the logic must be listed
    wanted = {name.lstrip(".") for bench in testbenches for name in REFERENCE.findall(bench.read_text())}
    listed = {name for name, _, _, _ in PROBES} | {name for name, _ in TRACE_ONLY}
    if wanted - listed:
        raise FlowError(f"the testbenches read {', '.join(sorted(wanted - listed))} inside the logic, which no probe gives")

    values = {name: (width, probe(modules, instances, instance, signal, width))
              for name, instance, signal, width in PROBES}
    values.update({name: (width, f"{width}'bx") for name, width in TRACE_ONLY})

    # scopes for the names with a dot, then the wrapper
    lines = [f"// Gate-level {DESIGN} with probes, written by benches/flow.py", ""]
    scopes = sorted({name.split(".")[0] for name in values if "." in name})
    for scope in scopes:
        inner = [(name.split(".", 1)[1], values[name][0]) for name in values if name.startswith(scope + ".")]
        declared = ", ".join(f"input logic [{width - 1}:0] {name}" for name, width in inner)
        lines += [f"module {DESIGN}_probe_{scope} ({declared});", "endmodule", ""]
    declared = ",\n".join(f"    {direction} logic {f'[{high}:0] ' if high else ''}{name}" for direction, high, name in ports)
    lines += [f"module {DESIGN} (", declared, ");", f"    {DESIGN}_gates gates (.*);"]
    for name, (width, value) in values.items():
        if "." not in name:
            lines.append(f"    wire [{width - 1}:0] {name} = {value};")
    for scope in scopes:
        inner = [(name.split(".", 1)[1], values[name][1]) for name in values if name.startswith(scope + ".")]
        connections = ", ".join(f".{name}({value})" for name, value in inner)
        lines.append(f"    {DESIGN}_probe_{scope} {scope} ({connections});")
    lines += ["endmodule", ""]

    renamed = re.sub(rf"^module {DESIGN}\(", f"module {DESIGN}_gates(", text, count=1, flags=re.M)
    return renamed, "\n".join(lines)


def gate_level(work, folder):
    """The logic testbench's lock case and the reset test on the synthesised netlist."""
    netlist = work / "results/ihp-sg13g2" / DESIGN / "base/1_2_yosys.v"
    if not netlist.is_file():
        raise FlowError("the flow left no synthesised netlist 1_2_yosys.v")
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise FlowError(f"no cell models at {', '.join(missing)}")

    folder.mkdir(parents=True, exist_ok=True)
    renamed, shell = wrapper(netlist, [ROOT / logic.BENCH, ROOT / logic.RESET])
    (folder / "netlist.v").write_text(renamed)
    (folder / "probes.sv").write_text(shell)
    gates = [folder / "netlist.v", folder / "probes.sv", *models]

    # the cell models' edge paths with ifnone are refused with a warning, which changes nothing without timing
    print(f"gate: compiling the testbenches against {netlist.name} and the kit's cell models", flush=True)
    try:
        bench = logic.compile_bench(folder, "nundax_logic_tb", [*gates, *logic.MODEL, logic.BENCH])
        reset = logic.compile_bench(folder, "nundax_reset_tb", [*gates, logic.RESET])
        outcomes = []
        for name in GATE_CASES:
            print(f"gate: running case {name}", flush=True)
            outcomes.append(logic.simulate(folder, bench, name, [f"+case={name}"]))
        print("gate: running the reset test", flush=True)
        outcomes.append(logic.simulate(folder, reset, "reset"))
    except logic.BenchError as error:
        raise FlowError(str(error)) from error
    for outcome in outcomes:
        logic.report(outcome, "gate")
    if outcomes[-1].unknown is None:
        raise FlowError("the gate-level reset test did not report its unknown outputs")
    return outcomes


def main():
    parser = argparse.ArgumentParser(description="logic through the OpenROAD flow, then a gate-level check")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args()

    folder = pathlib.Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/flow/bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            print(f"flow: {variable} is not set", flush=True)
            return 1
    work = folder / "flow"

    try:
        wall, cpu = run_flow(work)
        found = read_reports(work)
        for corner in CORNERS:
            print(f"flow: {corner} corner, setup slack {found[f'setup_{corner}']:.3f} ns, "
                  f"hold slack {found[f'hold_{corner}']:.3f} ns", flush=True)
        print(f"flow: {found['cells']} cells, {found['area_um2']:.0f} um2 of cells, "
              f"{found['route_violations']} violations after detailed routing", flush=True)
        outcomes = gate_level(work, folder / "gates")
    except FlowError as error:
        print(f"flow: {error}", flush=True)
        return 1

    print(f"setup_slack_ns = {min(found[f'setup_{corner}'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(found[f'hold_{corner}'] for corner in CORNERS):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_{corner}']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"cells = {found['cells']}")
    print(f"cell_area_um2 = {found['area_um2']:.1f}")
    print(f"flow_wall_seconds = {wall:.0f}")
    print(f"flow_cpu_seconds = {cpu:.0f}")
    print(f"gate_failures = {sum(outcome.failures for outcome in outcomes)}")
    print(f"gate_cases = {sum(outcome.ended for outcome in outcomes)}")
    print(f"gate_unknown_outputs = {outcomes[-1].unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

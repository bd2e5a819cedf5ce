"""The cap on simulators that run at once: it holds, it keeps the queue's order, and a process that dies
frees its slot and its place"""

import os
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import slots  # noqa: E402

# each job writes its start and end times, a job's name and a pause in seconds given
JOB = "import sys, time; start = time.time(); time.sleep(float(sys.argv[2])); " \
      "open(sys.argv[1], 'w').write(f'{start} {time.time()}')"


def start(folder, count, name, pause, first=False):
    env = os.environ | {"NUNDAX_SLOT_FOLDER": str(folder / "slots"), "NUNDAX_SLOTS": str(count)}
    command = slots.command([sys.executable, "-c", JOB, str(folder / f"{name}.txt"), str(pause)], first=first)
    return subprocess.Popen(command, env=env)


def times(folder, name):
    return tuple(float(value) for value in (folder / f"{name}.txt").read_text().split())


def test_no_more_than_the_cap_at_once(tmp_path):
    jobs = [start(tmp_path, 2, f"job{index}", 0.6) for index in range(5)]
    assert all(job.wait(timeout=60) == 0 for job in jobs)
    spans = [times(tmp_path, f"job{index}") for index in range(5)]
    most = max(sum(1 for begin, end in spans if begin <= moment < end) for moment, _ in spans)
    assert most == 2


def test_first_waiters_go_ahead(tmp_path):
    holders = [start(tmp_path, 1, "holder", 1.5)]
    time.sleep(0.5)
    later = start(tmp_path, 1, "later", 0.1)
    time.sleep(0.5)
    ahead = start(tmp_path, 1, "ahead", 0.1, first=True)
    assert all(job.wait(timeout=60) == 0 for job in [*holders, later, ahead])
    assert times(tmp_path, "ahead")[0] < times(tmp_path, "later")[0]


def test_a_killed_process_frees_its_slot_and_a_dead_ticket_goes(tmp_path):
    (tmp_path / "slots").mkdir()
    (tmp_path / "slots" / f"wait-0-{0:020d}-1").write_text("")
    stuck = start(tmp_path, 1, "stuck", 600)
    time.sleep(1.0)
    stuck.kill()
    stuck.wait(timeout=10)
    after = start(tmp_path, 1, "after", 0.1)
    assert after.wait(timeout=30) == 0
    assert not (tmp_path / "stuck.txt").exists()
    assert not list((tmp_path / "slots").glob("wait-*"))



# a bench that pauses, then runs one job through a slot and waits for it
BENCH = "import subprocess, sys, time; time.sleep(float(sys.argv[1])); sys.exit(subprocess.call(sys.argv[2:]))"


def test_the_older_bench_goes_first(tmp_path):
    env = os.environ | {"NUNDAX_SLOT_FOLDER": str(tmp_path / "slots"), "NUNDAX_SLOTS": "1"}
    holder = start(tmp_path, 1, "holder", 2.0)
    time.sleep(0.3)

    def bench(name, pause):
        job = slots.command([sys.executable, "-c", JOB, str(tmp_path / f"{name}.txt"), "0.1"])
        return subprocess.Popen([sys.executable, "-c", BENCH, str(pause), *job], env=env)
    older = bench("older", 1.0)
    time.sleep(0.3)
    younger = bench("younger", 0.0)
    assert all(job.wait(timeout=60) == 0 for job in [holder, older, younger])
    assert times(tmp_path, "older")[0] < times(tmp_path, "younger")[0]


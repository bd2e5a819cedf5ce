"""Simulator slots

Usage: python benches/slots.py [--first] -- COMMAND ...
"""
import fcntl
import os
import pathlib
import sys
import tempfile
import time

HERE = pathlib.Path(__file__).resolve()
# One simulator a core. With more simulators than cores each one takes more CPU for the same run: one slice of
# the ring_bottom bench's sweep (six operating points at fast, extracted ring) took 31.1 s alone, 34.0 s each with
# eight copies at once and 46.4 s each with 24 at once on an eight-core machine, and run Z of the README, with
# twelve benches at once, had 25 to 40 processes waiting for the cores (design note "Continuous-integration time").
# A slot is a lock on an open file, so it is freed when its process ends, however it ends. Waiters queue by the
# start of the bench that asks, oldest first, so that a bench that runs its simulations one after another does
# not go to the back of the queue with each of them, and the loop bench's runs, which end last, go ahead of all.
# The folder and the count can be set for the module's tests; every bench takes the defaults.
FOLDER = pathlib.Path(os.environ.get("NUNDAX_SLOT_FOLDER",
                                    pathlib.Path(tempfile.gettempdir()) / "nundax-simulator-slots"))
SLOTS = int(os.environ.get("NUNDAX_SLOTS", len(os.sched_getaffinity(0))))
POLL = 0.2


def command(argv, first=False):
    """argv run through a slot; first puts it ahead of every waiter that is not first."""
    return [sys.executable, str(HERE), *(["--first"] if first else []), "--", *argv]


def locked(path, create=True):
    """An open descriptor holding path's lock, or None if another process holds it or it is gone."""
    try:
        handle = os.open(path, os.O_RDWR | (os.O_CREAT if create else 0), 0o666)
    except FileNotFoundError:
        return None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        os.close(handle)
        return None
    return handle


def bench_start():
    """When the process that asks (the bench) started, in clock ticks since the machine booted, or 0."""
    try:
        fields = pathlib.Path(f"/proc/{os.getppid()}/stat").read_text().rsplit(")", 1)[1].split()
        return int(fields[19])
    except (OSError, IndexError, ValueError):
        return 0


def ticket(first):
    """A locked ticket in the queue, named so that the names sort in the queue's order."""
    name = f"wait-{0 if first else 1}-{bench_start():016d}-{time.time_ns():020d}-{os.getpid()}"
    draft = FOLDER / f"draft-{os.getpid()}"
    handle = locked(draft)
    if handle is None:
        raise SystemExit(f"slots: cannot lock {draft}")
    os.rename(draft, FOLDER / name)
    return name, handle


def queue():
    """The live tickets in order; a ticket whose lock is free belongs to a waiter that died, and goes."""
    live = []
    for path in sorted(FOLDER.glob("wait-*")):
        handle = locked(path, create=False)
        if handle is None:
            live.append(path.name)
            continue
        path.unlink(missing_ok=True)
        os.close(handle)
    return live


def take(first=False):
    """Wait in the queue until a slot is free, and return the descriptor that holds it."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    name, mine = ticket(first)
    try:
        while True:
            live = queue()
            if not live or live[0] == name:
                for index in range(SLOTS):
                    slot = locked(FOLDER / f"slot-{index}")
                    if slot is not None:
                        return slot
            time.sleep(POLL)
    finally:
        (FOLDER / name).unlink(missing_ok=True)
        os.close(mine)


def main(arguments):
    first = arguments[:1] == ["--first"]
    arguments = arguments[1:] if first else arguments
    if arguments[:1] != ["--"] or len(arguments) < 2:
        raise SystemExit("usage: slots.py [--first] -- COMMAND ...")
    slot = take(first)
    os.set_inheritable(slot, True)
    os.execvp(arguments[1], arguments[1:])


if __name__ == "__main__":
    main(sys.argv[1:])

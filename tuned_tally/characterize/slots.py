"""A machine-wide limit on concurrent ngspice runs.

`make -j$(nproc)` runs one `tuned-tally cell` per core and each runs its
corner benches in threads, so without a limit up to twice as many ngspice
processes as cores ran at once.  Every ngspice launch of the package goes
through `run()`, which holds one of N slot lock files (fcntl.flock, one
open file description per holder, so threads of one process count
separately) for the whole run.  The slots live in one folder per user
(env TT_SLOT_DIR, else `<system temp>/tuned-tally-slots-<uid>`), shared by
every process of that user; N is the number of usable cores
(`len(os.sched_getaffinity(0))`, so `taskset -c 0,1` gives 2) or env
TT_SLOTS.

A lock is the kernel's: it goes with its holder (normal exit, exception,
KeyboardInterrupt, kill), so no slot is ever left taken.  Waiting takes no
time limit: a waiter holds the folder's queue lock (one waiter scans, the
rest queue in the kernel) and looks at the N slots every POLL_S until one
is free.
"""
from __future__ import annotations

import fcntl
import os
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.02   # s between scans of a waiter; a wait granularity, never a limit
_local = threading.local()


def held() -> int:
    """Slots the calling thread holds now (the tests check launches with it)."""
    return getattr(_local, "held", 0)


def slot_count() -> int:
    env = os.environ.get("TT_SLOTS")
    if env:
        return max(1, int(env))
    return max(1, len(os.sched_getaffinity(0)))


def slot_dir() -> Path:
    env = os.environ.get("TT_SLOT_DIR")
    d = Path(env) if env else Path(tempfile.gettempdir()) / f"tuned-tally-slots-{os.getuid()}"
    d.mkdir(mode=0o700, parents=True, exist_ok=True)
    return d


def _try_lock(path: Path) -> int | None:
    fd = os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o600)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(fd)
        return None
    except BaseException:
        os.close(fd)
        raise
    return fd


def acquire(n: int | None = None, folder: Path | None = None) -> int:
    """Take a free slot (waiting as long as it takes); the held fd."""
    n = slot_count() if n is None else max(1, n)
    folder = slot_dir() if folder is None else Path(folder)
    slots = [folder / f"slot{i}.lock" for i in range(n)]
    start = os.getpid() % n          # spread first tries over the slots
    order = slots[start:] + slots[:start]
    for p in order:
        fd = _try_lock(p)
        if fd is not None:
            return fd
    q = os.open(folder / "queue.lock", os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o600)
    try:
        fcntl.flock(q, fcntl.LOCK_EX)
        while True:
            for p in order:
                fd = _try_lock(p)
                if fd is not None:
                    return fd
            time.sleep(POLL_S)
    finally:
        os.close(q)                  # closing drops the queue lock


def release(fd: int) -> None:
    try:
        fcntl.flock(fd, fcntl.LOCK_UN)
    finally:
        os.close(fd)


@contextmanager
def slot(n: int | None = None, folder: Path | None = None):
    fd = acquire(n, folder)
    _local.held = held() + 1
    try:
        yield
    finally:
        _local.held = held() - 1
        release(fd)


def run(cmd, *, n: int | None = None, folder: Path | None = None, **kwargs
        ) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kwargs) inside a slot.  No time limit: ngspice
    runs are bounded by their decks (time points, steps, iterations)."""
    if "timeout" in kwargs:
        raise ValueError("slots.run: limits are counts, never seconds")
    with slot(n, folder):
        return subprocess.run(cmd, **kwargs)

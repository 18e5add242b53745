"""Simulator slots shared by every bench process on the machine."""

import contextlib
import fcntl
import itertools
import os
import resource
import tempfile
import threading
import time
from pathlib import Path

# The longest chains start first: the lanes' plants and the short benches, then the lane runs,
# then the slicer bench. On two cores the slicer's many short decks then fill the end of CI,
# where a lane run started last would leave one core idle for twenty minutes.
LANE_SETUP, LANE_RUN, OTHER = 0, 1, 2

POLL_S = 0.2
_serial = itertools.count()


def folder():
    """LANE_SLOTS_DIR, else one folder for the whole machine, so that copies of the project share it."""
    return Path(os.environ.get("LANE_SLOTS_DIR") or Path(tempfile.gettempdir()) / "gated-burst-lane-slots")


# Lane decks side by side on 8 cores each cost 4% more CPU than one alone at four, and 14% more
# at six, so a larger machine runs four.
MOST = 4


def count():
    """Simulators allowed at once: LANE_SIM_SLOTS, else the cores this process may use, at most MOST."""
    given = os.environ.get("LANE_SIM_SLOTS")
    if given is None:
        return min(len(os.sched_getaffinity(0)), MOST)
    value = int(given)
    if value < 1:
        raise ValueError(f"LANE_SIM_SLOTS must be at least 1, not {given}")
    return value


def priority():
    return int(os.environ.get("LANE_SIM_PRIORITY", OTHER))


def _lock(path, shared=False):
    """An open descriptor holding a lock on path, or None where another holds it."""
    handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(handle, (fcntl.LOCK_SH if shared else fcntl.LOCK_EX) | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(handle)
        return None
    return handle


def _ahead(place, mine):
    """True while a live waiter of a more urgent priority than mine waits."""
    for path in place.glob("wait.*"):
        try:
            rank = int(path.name.split(".")[1])
        except (IndexError, ValueError):
            continue
        if rank >= mine:
            continue
        probe = _lock(path, shared=True)
        if probe is None:
            return True
        # its owner is gone
        os.close(probe)
        with contextlib.suppress(FileNotFoundError):
            path.unlink()
    return False


@contextlib.contextmanager
def simulator(rank=None):
    """Hold one of count() slots while a simulator runs; more urgent ranks (lower numbers) go first.

    A slot is an flock on a file in folder(), so a slot of a process that dies is free again at once.
    """
    rank = priority() if rank is None else rank
    place = folder()
    place.mkdir(parents=True, exist_ok=True)
    waiting = place / f"wait.{rank}.{os.getpid()}.{threading.get_ident()}.{next(_serial)}"
    marker = _lock(waiting)
    held = None
    try:
        while held is None:
            if not _ahead(place, rank):
                for index in range(count()):
                    held = _lock(place / f"slot.{index}")
                    if held is not None:
                        break
            if held is None:
                time.sleep(POLL_S)
    finally:
        with contextlib.suppress(FileNotFoundError):
            waiting.unlink()
        os.close(marker)
    try:
        yield
    finally:
        os.close(held)


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for, simulators included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

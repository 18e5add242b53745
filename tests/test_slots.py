"""Simulator slots shared between bench processes."""

import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slots  # noqa: E402


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("LANE_SLOTS_DIR", str(tmp_path))
    monkeypatch.setenv("LANE_SIM_SLOTS", "2")
    monkeypatch.setattr(slots, "POLL_S", 0.01)
    return tmp_path


def test_never_more_holders_than_slots(pool):
    inside, most, lock = [0], [0], threading.Lock()

    def work():
        with slots.simulator():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


@pytest.mark.parametrize("first, second", [(slots.OTHER, slots.LANE_RUN), (slots.LANE_SETUP, slots.LANE_RUN),
                                           (slots.LANE_RUN, slots.LANE_SETUP)])
def test_urgent_waiter_goes_first(pool, monkeypatch, first, second):
    monkeypatch.setenv("LANE_SIM_SLOTS", "1")
    order, started = [], []

    def work(rank):
        started.append(rank)
        with slots.simulator(rank):
            order.append(rank)

    with slots.simulator(slots.LANE_RUN):
        threads = [threading.Thread(target=work, args=(rank,)) for rank in (first, second)]
        for thread in threads:
            thread.start()
            time.sleep(0.05)
        assert started == [first, second] and order == []
    for thread in threads:
        thread.join()
    assert order == sorted([first, second])


def test_slot_of_a_dead_process_is_free(pool, monkeypatch):
    monkeypatch.setenv("LANE_SIM_SLOTS", "1")
    holder = subprocess.Popen([sys.executable, "-c", "import sys, time, slots\n"
                               "with slots.simulator():\n    print('held', flush=True)\n    time.sleep(60)\n"],
                              cwd=ROOT / "benches", stdout=subprocess.PIPE, text=True, env=dict(os.environ))
    assert holder.stdout.readline().strip() == "held"
    got = threading.Event()

    def work():
        with slots.simulator():
            got.set()

    thread = threading.Thread(target=work)
    thread.start()
    assert not got.wait(0.2)
    holder.kill()
    holder.wait()
    assert got.wait(5)
    thread.join()


def test_dead_urgent_waiter_does_not_block(pool):
    (pool / f"wait.{slots.LANE_RUN}.1.1.0").write_text("")
    done = threading.Event()

    def work():
        with slots.simulator(slots.OTHER):
            done.set()

    thread = threading.Thread(target=work)
    thread.start()
    assert done.wait(5)
    thread.join()
    assert not list(pool.glob("wait.*"))


@pytest.mark.parametrize("value", ["0", "-3", "two"])
def test_bad_slot_count_fails(pool, monkeypatch, value):
    monkeypatch.setenv("LANE_SIM_SLOTS", value)
    with pytest.raises(ValueError):
        with slots.simulator():
            pass


def test_slot_count_defaults_to_the_cores(pool, monkeypatch):
    monkeypatch.delenv("LANE_SIM_SLOTS")
    assert slots.count() == min(len(os.sched_getaffinity(0)), slots.MOST)


@pytest.mark.parametrize("cores, answer", [(2, 2), (3, 3), (4, 4), (8, 4), (32, 4)])
def test_slot_count_keeps_to_four_on_larger_machines(pool, monkeypatch, cores, answer):
    monkeypatch.delenv("LANE_SIM_SLOTS")
    monkeypatch.setattr(slots.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert slots.count() == answer


def test_cpu_seconds_counts_a_waited_child():
    before = slots.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = slots.cpu_seconds() - before
    # the child's own loop takes a good fraction of a second on any machine here
    assert 0.05 < spent < 30

import os
import subprocess
import sys
import threading
import time

import pytest

from dayguard import ngspice


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "POOL", tmp_path)
    monkeypatch.setattr(ngspice, "POLL", 0.01)
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 1})
    return tmp_path


def dead_pid():
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    return child.pid


def take_later(priority, order, tag, started):
    started.set()
    with ngspice.core(priority):
        order.append(tag)


def test_a_third_run_waits_for_one_of_two_cores(pool):
    order = []
    started = threading.Event()
    with ngspice.core(), ngspice.core():
        waiting = threading.Thread(target=take_later, args=(0, order, "third", started))
        waiting.start()
        started.wait()
        time.sleep(0.1)
        assert order == []
    waiting.join(timeout=5)
    assert order == ["third"]
    assert not list(pool.glob("waiting-*"))


def test_a_waiting_loop_run_goes_before_a_waiting_lower_run(pool):
    order = []
    low_started, high_started = threading.Event(), threading.Event()
    with ngspice.core():
        with ngspice.core():
            low = threading.Thread(target=take_later, args=(0, order, "low", low_started))
            low.start()
            low_started.wait()
            time.sleep(0.05)
            high = threading.Thread(target=take_later, args=(1, order, "high", high_started))
            high.start()
            high_started.wait()
            time.sleep(0.05)
            assert order == []
        high.join(timeout=5)
        low.join(timeout=5)
    assert order == ["high", "low"]


def test_a_marker_of_an_ended_process_does_not_block(pool):
    stale = pool / f"waiting-1-{dead_pid()}-1"
    stale.touch()
    with ngspice.core(0):
        pass
    assert not stale.exists()


def test_a_marker_of_a_live_higher_run_blocks(pool):
    live = pool / f"waiting-1-{os.getppid()}-1"
    live.touch()
    order = []
    started = threading.Event()
    waiting = threading.Thread(target=take_later, args=(0, order, "low", started))
    waiting.start()
    started.wait()
    time.sleep(0.1)
    assert order == []
    live.unlink()
    waiting.join(timeout=5)
    assert order == ["low"]

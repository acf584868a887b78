"""Tests of the simulator slots"""
import threading
import time
from pathlib import Path

import pytest

from taffrail import cores

PROC = Path(__file__).resolve().parent / "cases" / "proc_simulators"


# Counting the machine's simulators

def test_others_leave_out_own_descendants_and_zombies():
    print("simulators that bench 100 did not start")
    assert cores.other_simulators(100, PROC) == 3


def test_others_from_the_other_bench():
    print("simulators that bench 200 did not start")
    assert cores.other_simulators(200, PROC) == 4


def test_names_with_parentheses_and_garbled_lines():
    print("process names with spaces and parentheses, and a garbled stat line")
    names = {pid: name for pid, _, name, _ in cores.processes(PROC)}
    assert names[300] == "tmux: server (1)"
    assert 500 not in names
    assert cores.other_simulators(100, PROC, names=("iverilog",)) == 1


def test_missing_proc_counts_nothing(tmp_path):
    print("no /proc entries")
    assert cores.other_simulators(1, tmp_path / "none") == 0


# Cores from the environment

def test_cores_from_the_environment(monkeypatch):
    print("TAFFRAIL_CORES")
    monkeypatch.setenv("TAFFRAIL_CORES", "2")
    assert cores.own_cores() == 2
    for value in ("0", "-1", "two", ""):
        monkeypatch.setenv("TAFFRAIL_CORES", value)
        with pytest.raises(cores.CoresError):
            cores.own_cores()


# Slots

def run_at_once(slots, runs, hold_s=0.05):
    """Most runs held at once when runs threads each take a slot for hold_s."""
    def one():
        with slots.slot():
            time.sleep(hold_s)
    threads = [threading.Thread(target=one) for _ in range(runs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert not any(thread.is_alive() for thread in threads)
    return slots.most


def test_two_cores_hold_two_runs():
    print("four runs on two idle cores")
    assert run_at_once(cores.Slots(cores=2, machine=2, others=lambda: 0, poll_s=0.01), 4) == 2


def test_busy_machine_runs_one_at_a_time():
    print("four runs with every other core busy")
    assert run_at_once(cores.Slots(cores=8, machine=8, others=lambda: 7, poll_s=0.01), 4) == 1


def test_first_run_starts_on_a_full_machine():
    print("one run with the machine over full")
    assert run_at_once(cores.Slots(cores=8, machine=8, others=lambda: 20, poll_s=0.01), 1) == 1


def test_part_busy_machine():
    print("eight runs with five of eight cores busy, then with three busy")
    assert run_at_once(cores.Slots(cores=8, machine=8, others=lambda: 5, poll_s=0.01), 8) == 3
    assert run_at_once(cores.Slots(cores=8, machine=8, others=lambda: 3, poll_s=0.01), 8) == 5


def test_call_returns_and_releases():
    print("a call through a slot")
    slots = cores.Slots(cores=1, machine=1, others=lambda: 0, poll_s=0.01)
    assert slots.call(lambda a, b: a - b, 5, 3) == 2
    assert slots.held == 0
    with pytest.raises(ZeroDivisionError):
        slots.call(lambda: 1 / 0)
    assert slots.held == 0
    with pytest.raises(cores.CoresError):
        slots.release()


def test_nested_slot_takes_no_second_core():
    print("a runner inside a task that holds the only slot")
    slots = cores.Slots(cores=1, machine=1, others=lambda: 0, poll_s=0.01)
    done = []

    def task():
        with slots.slot():
            with slots.slot():
                done.append(slots.held)
        done.append(slots.held)
    thread = threading.Thread(target=task)
    thread.start()
    thread.join(2)
    assert not thread.is_alive()
    assert done == [1, 0]

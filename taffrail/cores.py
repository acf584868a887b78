"""Simulator slots"""
import os
import threading
from contextlib import contextmanager
from pathlib import Path

SIMULATORS = ("ngspice", "vvp")
POLL_S = 2.0


class CoresError(ValueError):
    pass


def machine_cores():
    return os.cpu_count() or 1


def own_cores():
    """Cores this process may run on: TAFFRAIL_CORES where set, else its affinity."""
    value = os.environ.get("TAFFRAIL_CORES")
    if value is not None:
        try:
            cores = int(value)
        except ValueError as error:
            raise CoresError(f"TAFFRAIL_CORES is {value!r}, not a whole number") from error
        if cores < 1:
            raise CoresError(f"TAFFRAIL_CORES is {cores}, under 1")
        return cores
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return machine_cores()


def processes(proc=Path("/proc")):
    """(pid, parent pid, name, state) of every process that /proc lists."""
    found = []
    for stat in proc.glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue

        # The name sits in parentheses and may hold spaces or parentheses of its own
        opening, closing = text.find("("), text.rfind(")")
        fields = text[closing + 2:].split()
        if opening < 0 or closing < opening or len(fields) < 2:
            continue
        try:
            found.append((int(text[:opening]), int(fields[1]), text[opening + 1:closing], fields[0]))
        except ValueError:
            continue
    return found


def other_simulators(root_pid=None, proc=Path("/proc"), names=SIMULATORS):
    """Live simulator processes on the machine that root_pid (default: this process) did not start."""
    root_pid = os.getpid() if root_pid is None else root_pid
    table = processes(proc)
    children = {}
    for pid, parent, _, _ in table:
        children.setdefault(parent, []).append(pid)
    own, waiting = {root_pid}, [root_pid]
    while waiting:
        for child in children.get(waiting.pop(), []):
            if child not in own:
                own.add(child)
                waiting.append(child)
    return sum(1 for pid, _, name, state in table if name in names and state != "Z" and pid not in own)


class Slots:
    """Lets a bench start one more simulator only while the machine has a core free for it.

    The first run always starts, so a bench can't wait forever on a busy machine. Every further run
    waits until this process holds fewer runs than its own cores and the machine's simulators,
    others' and this process's, number fewer than its cores. A thread that holds a slot already
    takes no second one, since a task that holds a slot for its runs may call a runner that takes one.
    """

    def __init__(self, cores=None, machine=None, others=other_simulators, poll_s=POLL_S):
        self.cores = own_cores() if cores is None else cores
        self.machine = machine_cores() if machine is None else machine
        self.others = others
        self.poll_s = poll_s
        self.held = 0
        self.most = 0
        self.condition = threading.Condition()
        self.depth = threading.local()

    def free(self):
        if self.held == 0:
            return True
        return self.held < self.cores and self.others() + self.held < self.machine

    def acquire(self):
        depth = getattr(self.depth, "value", 0)
        if depth == 0:
            with self.condition:
                while not self.free():
                    self.condition.wait(self.poll_s)
                self.held += 1
                self.most = max(self.most, self.held)
        self.depth.value = depth + 1

    def release(self):
        depth = getattr(self.depth, "value", 0)
        if depth == 0:
            raise CoresError("a slot was released that this thread never took")
        self.depth.value = depth - 1
        if depth == 1:
            with self.condition:
                self.held -= 1
                self.condition.notify_all()

    @contextmanager
    def slot(self):
        self.acquire()
        try:
            yield
        finally:
            self.release()

    def call(self, function, *arguments):
        """function(*arguments) inside a slot, for pools of threads."""
        with self.slot():
            return function(*arguments)


_shared = None
_shared_lock = threading.Lock()


def shared():
    """The process's one set of slots, which every runner in it takes from."""
    global _shared
    with _shared_lock:
        if _shared is None:
            _shared = Slots()
        return _shared


"""Simulator processes started from threads, DIVSAR_PROCESSES at a time, and their CPU time by kind."""

import collections
import concurrent.futures
import contextlib
import os
import pathlib
import resource
import subprocess
import tempfile
import threading


def limit():
    """Simulator processes allowed at once; 0 when DIVSAR_PROCESSES is not set, which allows any number."""
    return int(os.environ.get("DIVSAR_PROCESSES", "0"))


_slots = threading.BoundedSemaphore(limit()) if limit() > 0 else contextlib.nullcontext()
_lock = threading.Lock()
cpu = collections.Counter()
runs = collections.Counter()


def run(arguments, log, kind, cwd=None):
    """Run one simulator with its output and then its errors in log; returns the exit code and that text.

    The child is reaped with wait4, because its own rusage is the only CPU time that stays right
    while other threads start and reap simulators of their own.
    """
    log = pathlib.Path(log)
    with _slots:
        with open(log, "w") as output, tempfile.TemporaryFile("w+") as errors:
            process = subprocess.Popen(arguments, stdout=output, stderr=errors, cwd=cwd, text=True)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            errors.seek(0)
            output.write(errors.read())
    with _lock:
        cpu[kind] += usage.ru_utime + usage.ru_stime
        runs[kind] += 1
    return process.returncode, log.read_text(errors="replace")


def parallel(function, items):
    """function(item) for every item, each in a thread of its own, results in order; the first error is raised."""
    items = list(items)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(items))) as pool:
        return list(pool.map(function, items))


def own_cpu():
    """CPU time of this Python process so far, every thread included."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def spent(prefix=""):
    """Seconds of simulator CPU of every kind that starts with prefix."""
    with _lock:
        return sum(seconds for kind, seconds in cpu.items() if kind.startswith(prefix))

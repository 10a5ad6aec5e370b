"""ngspice runs and their worker pool."""

import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from etlay.characterize.kit import KIT, CharacterizeError

_RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_STOPPED = re.compile(r"Timestep too small; time = (\S+),")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(CharacterizeError):
    pass


@dataclass
class Job:
    folder: Path
    deck: str
    names: tuple
    measured_until_ns: float = None


def measures(text, names, log="ngspice output"):
    """Pick the named results out of ngspice output, failing on any missing or unparsed one."""
    found = {}
    for line in text.splitlines():
        match = _RESULT.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    problems = []
    for name in names:
        if name not in found:
            problems.append("%s is missing" % name)
        elif not _NUMBER.match(found[name]):
            problems.append("%s is %r, not a number" % (name, found[name]))
        else:
            values[name] = float(found[name])
    if problems:
        raise SimulationError("%s: %s" % (log, "; ".join(problems)))
    return values


def late_stop(text, measured_until_ns):
    """Tell whether ngspice stopped on a time step too small only after the last measured window."""
    if measured_until_ns is None:
        return False
    stops = _STOPPED.findall(text)
    if len(stops) != 1 or not _NUMBER.match(stops[0]):
        return False
    return float(stops[0]) * 1e9 > measured_until_ns


def child_seconds():
    """User and system time of every ended child process so far.

    Core time is taken from the ended ngspice processes, because the runs' wall times add up time
    spent waiting for a core.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workers():
    """Return the worker count: ETLAY_JOBS, else the usable cores."""
    text = os.environ.get("ETLAY_JOBS", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise CharacterizeError("ETLAY_JOBS=%r is not a positive whole number" % text)
        return int(text)
    return max(1, len(os.sched_getaffinity(0)))


def run(job, spiceinit, kit=KIT):
    """Run one deck in its own folder and return its results and seconds."""
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    seconds = time.perf_counter() - start
    log = folder / "ngspice.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 and not late_stop(result.stdout + result.stderr, job.measured_until_ns):
        raise SimulationError("ngspice exited with %d in %s (see %s)" % (result.returncode, folder, log))
    return measures(result.stdout, job.names, str(log)), seconds


def run_each(jobs, spiceinit, count=None, kit=KIT):
    """Run jobs like run_all, but hand back each failed job's error in its place instead of stopping."""
    def guarded(job):
        try:
            return run(job, spiceinit, kit)
        except SimulationError as error:
            return error

    count = count or workers()
    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(guarded, jobs))


def run_all(jobs, spiceinit, count=None, kit=KIT):
    """Run jobs on a pool of one-thread ngspice workers, keeping their order."""
    count = count or workers()
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run, job, spiceinit, kit) for job in jobs]
        try:
            return [future.result() for future in futures]
        except CharacterizeError:
            pool.shutdown(cancel_futures=True)
            raise

"""Batch ngspice runs of the model's decks and the files they leave."""
import re
import subprocess
from pathlib import Path

import numpy as np

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"^\s*(error|fatal)\b|\b(simulation|analysis) (failed|aborted)\b|"
                      r"simulation\(s\) aborted|iteration limit reached|"
                      r"no such (parameter|vector)|not available|timestep too small|"
                      r"singular matrix|gmin stepping failed|source stepping failed",
                      re.IGNORECASE)
# ngspice falls back from dynamic to true gmin stepping and then to source stepping; a failed gmin
# stepping is only a step of that search when a later one completes
GMIN_FAILED = re.compile(r"\bdynamic gmin stepping failed", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"\b(dynamic|true) gmin stepping failed", re.IGNORECASE)
STEPPING_COMPLETED = re.compile(r"\b(true gmin|source) stepping completed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(folder, name, deck):
    """Run one deck in batch mode; any error line or a non-zero exit fails it."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=1200)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{name}: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(name, log)
    return log


def check_log(name, log):
    lines = log.splitlines()
    searches = sum(bool(GMIN_FAILED.search(line)) for line in lines)
    recovered = searches > 0 and sum(bool(STEPPING_COMPLETED.search(line)) for line in lines) >= searches
    failed = [line for line in lines
              if FAILURES.search(line) and not (recovered and STEPPING_FAILED.search(line))]
    if failed:
        raise SimulationError(f"{name}: {failed[0].strip()}")


def printed(log, names):
    """Values of 'name = value' lines, one for each requested name."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"{line.strip()} is not a number") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{len(missing)} values not printed, first {missing[0]}")
    return values


def table(path, count):
    """Value columns of a wrdata file with count vectors, each written beside its scale, and
    the scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows for {count} vectors")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if not all(np.array_equal(scale, data[:, 2 * index]) for index in range(count)):
        raise SimulationError(f"{path}: vectors do not share one scale")
    return scale, data[:, 1::2]

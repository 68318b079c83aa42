"""Running ngspice and reading what it prints."""

import os
import pathlib
import re
import subprocess
import sys
import threading

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
RUNNING = set()
LOCK = threading.Lock()
FAILURES = re.compile(r"(?im)^.*(?:error|failed|timestep too small|singular matrix|no convergence).*$")


def figures(text):
    """Every 'name = number' line, the last value of a name standing."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def run(deck, folder):
    """Run one deck in batch mode in folder and return its figures; any ngspice failure raises.

    There is no time-out here: signoff bounds every bench's run.
    """
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        with LOCK:
            RUNNING.add(process)
        try:
            _, status, usage = os.wait4(process.pid, 0)
            returncode = process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            with LOCK:
                RUNNING.discard(process)
    print(f"{deck}: {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    # a time-step stop goes first, since a caller may retry on it and only the first few are quoted
    problems = sorted(FAILURES.findall(text), key=lambda line: "timestep too small" not in line.lower())
    if returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck} (exit {returncode}): {'; '.join(problems[:3]) or 'see ' + str(log)}")
    return figures(text)


def stop_all():
    """End every ngspice run still going, once one of a set has failed and the set can't pass."""
    with LOCK:
        for process in RUNNING:
            process.kill()


def point(bench, numbers):
    """The corner that signoff hands a command bench: its folders and the named numeric settings."""
    try:
        found = {
            "name": os.environ["SIGNOFF_CORNER"],
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
        found |= {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in numbers}
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run this bench through signoff")
    return found

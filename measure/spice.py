"""Running ngspice and reading what it prints."""

import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAILURES = re.compile(r"(?im)^.*(?:error|failed|timestep too small|singular matrix|no convergence).*$")


def figures(text):
    """Every 'name = number' line, the last value of a name standing."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def run(deck, folder, minutes=110):
    """Run one deck in batch mode in folder and return its figures; any ngspice failure raises."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    problems = FAILURES.findall(text)
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(problems[:3]) or 'see ' + str(log)}")
    return figures(text)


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

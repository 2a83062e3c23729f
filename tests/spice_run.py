"""Batch ngspice runs for the measurement tests"""

import re
import shutil
import subprocess

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)?\s*$", re.IGNORECASE)


def run_ngspice(folder, deck):
    """Run one deck in batch mode and return its printed figures and the log."""
    # A missing simulator fails the test, because a measurement that can't run is no pass
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    path = folder / "kat.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
        except (TypeError, ValueError):
            figures.setdefault(match.group(1).lower(), []).append(None)
    return figures, log


def one(figures, name):
    """The single numeric value printed under name, or None where it failed or is absent."""
    values = figures.get(name, [])
    if len(values) != 1 or values[0] is None:
        return None
    return values[0]

"""One batch run of ngspice on a bench's own deck, with its CPU time and a check of its log."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = r"^\s*error|fatal|timestep too small|aborted|no convergence"


class RunError(Exception):
    pass


def run(folder, title, lines, control, failure=FAILURE):
    """Write `title`.sp in `folder`, run it, keep its log, and return (log text, CPU seconds).

    Any line of the log that matches `failure`, or a non-zero exit, raises RunError.
    """
    folder = Path(folder)
    name = title.split(",")[-1].strip()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {title}"] + lines + [".control", "set num_threads=1"] + control
                              + [".endc", ".end", ""]))
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(failure, text, re.I | re.M):
        raise RunError(f"ngspice failed on {deck} (see {log})")
    return text, cpu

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

    The CPU time is the run's own, from its process's resource usage, so runs that a bench starts
    side by side in threads are each counted once. Any line of the log that matches `failure`, or
    a non-zero exit, raises RunError.
    """
    folder = Path(folder)
    name = title.split(",")[-1].strip()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {title}"] + lines + [".control", "set num_threads=1"] + control
                              + [".endc", ".end", ""]))
    # Standard output and error go to files of their own, because ngspice writes notes on its error
    # stream in the middle of printed lines; the log holds the one and then the other.
    streams = [folder / f"{name}.stdout", folder / f"{name}.stderr"]
    with streams[0].open("w") as output, streams[1].open("w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(stream.read_text() for stream in streams)
    log.write_text(text)
    for stream in streams:
        stream.unlink()
    if process.returncode != 0 or re.search(failure, text, re.I | re.M):
        raise RunError(f"ngspice failed on {deck} (see {log})")
    return text, usage.ru_utime + usage.ru_stime

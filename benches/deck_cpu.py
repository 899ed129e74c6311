"""CPU seconds of a deck bench's ngspice run, from the rusage report at the end of its log."""

import os
import re
import sys


def deck_seconds(folder):
    path = os.path.join(folder, "run.log")
    try:
        text = open(path).read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    found = re.findall(r"Total elapsed time \(seconds\) = +([0-9.eE+-]+)", text)
    if not found:
        raise SystemExit(f"{path} has no rusage report; the deck must end its control section with 'rusage all'")
    return float(found[-1])


if __name__ == "__main__":
    print(f"cpu_s = {deck_seconds(os.environ.get('SIGNOFF_DIR', '.')):.2f}")

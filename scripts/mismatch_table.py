"""Per-sample figures of the lane's mismatch runs, read from each run's own log."""

import re
import sys
from pathlib import Path

FIGURES = ["evm_pct", "xeq_offset_mv", "weights_in_map", "h1_over_h0", "w0_v", "w1_v", "vce_max_v", "itune_ua"]


def rows(folder):
    """(corner, sample, figures or None, last log line) for every run under folder."""
    found = []
    for log in sorted(Path(folder).glob("**/lane_mismatch/*/command.log")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", log.parent.name)
        if not match:
            raise SystemExit(f"cannot read the corner and sample of {log.parent}")
        text = log.read_text()
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        lines = text.strip().splitlines()
        found.append((match.group(1), int(match.group(2)), values if "evm_pct" in values else None,
                      lines[-1] if lines else "empty log"))
    if not found:
        raise SystemExit(f"no lane_mismatch runs under {folder}")
    return found


def main(folder):
    print("corner   sample " + " ".join(f"{name:>15}" for name in FIGURES))
    for corner, sample, values, last in sorted(rows(folder)):
        if values is None:
            print(f"{corner:8} {sample:6} failed: {last}")
            continue
        print(f"{corner:8} {sample:6} " + " ".join(f"{values.get(name, '-'):>15}" for name in FIGURES))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mismatch_table.py FOLDER")
    main(sys.argv[1])

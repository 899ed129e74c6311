"""Timing of the error's cubic part against its linear part, from the transient of benches/errgen.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
from measure.skew import fit_error_timing  # noqa: E402
from measure.transfer import read_columns  # noqa: E402
from deck_cpu import deck_seconds  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, x_eq, error = read_columns(os.path.join(folder, "errgen_tran"), 3)
        # The deck writes x_eq differentially; the fit takes it single-ended.
        timing = fit_error_timing(time, x_eq / 2, error)
    except ValueError as failure:
        raise SystemExit(f"errgen timing: {failure}")

    print(f"skew_ps = {1e12 * (timing.t2 - timing.t1):.3f}")
    print(f"linear_delay_ps = {1e12 * (timing.t1 + timing.tau):.3f}")
    print(f"cubic_delay_ps = {1e12 * (timing.t2 + timing.tau):.3f}")
    print(f"fit_residual_pct = {100 * timing.residual:.3f}")
    print(f"cpu_s = {deck_seconds(folder):.2f}")


if __name__ == "__main__":
    main()

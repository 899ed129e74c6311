"""Flow bench: the stock OpenROAD flow on the control logic, then its final checks at both corners."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ("slow", "fast")
RESULTS = os.path.join("results", "ihp-sg13g2", "aegeq_ctrl", "base")
REPORTS = os.path.join("reports", "ihp-sg13g2", "aegeq_ctrl", "base")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
NO_PATH_NS = 1e6  # OpenSTA's slack where nothing is timed is about 1e30 s


class FlowError(Exception):
    pass


def read_report(path):
    """The text of a report that the flow must have written."""
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def parse_final(text):
    """Figures of final.rpt from flow/final_check.tcl: a dict of name, or (name, corner), to number.

    Every line is a comment, blank, or 'name = number' or 'name corner = number', each key once, and every
    figure of both corners must be there.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(rf"(\w+)(?: (\w+))? = ({NUMBER})", line.strip())
        if not found:
            raise FlowError(f"final.rpt line {number} does not parse: {line!r}")
        name, corner, value = found.groups()
        key = (name, corner) if corner else name
        if corner is not None and corner not in CORNERS:
            raise FlowError(f"final.rpt line {number} names an unknown corner: {line!r}")
        if key in figures:
            raise FlowError(f"final.rpt gives {key} twice")
        figures[key] = float(value)
    wanted = ["check_setup_lines", "unannotated_drivers", "antenna_nets"]
    wanted += [(name, corner) for name in ("setup_slack_ns", "hold_slack_ns") for corner in CORNERS]
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise FlowError(f"final.rpt lacks {missing}")
    for name in ("check_setup_lines", "unannotated_drivers", "antenna_nets"):
        if figures[name] != int(figures[name]) or figures[name] < 0:
            raise FlowError(f"final.rpt gives {name} = {figures[name]}, not a count")
    return figures


def worst_slack(figures, name):
    """The least slack of name over both corners; a slack of OpenSTA's 'no path' size is an error."""
    values = [figures[(name, corner)] for corner in CORNERS]
    for corner, value in zip(CORNERS, values):
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"{name} at {corner} is {value:g}: no path was timed")
    return min(values)


def count_drc(text):
    """Markers in a detailed router's DRC report: blocks of 'violation type', 'srcs' and 'bbox' lines."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    markers = 0
    index = 0
    while index < len(lines):
        block = lines[index:index + 3]
        if (len(block) < 3 or not block[0].startswith("violation type:") or not block[1].startswith("srcs:")
                or not re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", block[2])):
            raise FlowError(f"DRC report does not parse near: {lines[index]!r}")
        markers += 1
        index += 3
    return markers


def figures_of(folder):
    """The bench's figures from a finished flow in folder."""
    final = parse_final(read_report(os.path.join(folder, "final", "final.rpt")))
    if final["check_setup_lines"]:
        raise FlowError(f"check_setup found {final['check_setup_lines']:.0f} problems; see {folder}/final/check_setup.rpt")
    if final["unannotated_drivers"]:
        raise FlowError(f"{final['unannotated_drivers']:.0f} drivers lack parasitics; see {folder}/final/annotation.rpt")
    drc_final = count_drc(read_report(os.path.join(folder, "final", "drc.rpt")))
    drc_router = count_drc(read_report(os.path.join(folder, REPORTS, "5_route_drc.rpt")))
    return {
        "violations": max(drc_final, drc_router) + int(final["antenna_nets"]),
        "setup_slack_ns": worst_slack(final, "setup_slack_ns"),
        "hold_slack_ns": worst_slack(final, "hold_slack_ns"),
        "route_drc": max(drc_final, drc_router),
        "antenna_nets": int(final["antenna_nets"]),
        **{f"{name[:-3]}_{corner}_ns": final[(name, corner)]
           for name in ("setup_slack_ns", "hold_slack_ns") for corner in CORNERS},
    }


def main():
    folder = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"), "flow")
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, "..", "flow.log")
    with open(log_path, "w") as log:
        done = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), folder], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log_path) as log:
            tail = "".join(log.readlines()[-30:])
        sys.exit(f"flow/run.sh failed with exit code {done.returncode}; see {os.path.abspath(log_path)}:\n{tail}")
    try:
        figures = figures_of(folder)
    except FlowError as error:
        sys.exit(f"flow bench: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"route_drc = {figures['route_drc']}")
    print(f"antenna_nets = {figures['antenna_nets']}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()

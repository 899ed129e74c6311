"""Control logic bench: the self-checking testbench and reset test in Icarus."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run(command, log):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"{command[0]} failed with exit code {done.returncode}:\n{done.stderr}")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "aegeq_ctrl_tb.vvp")
    with open(os.path.join(folder, "ctrl.log"), "w") as log:
        run(["iverilog", "-g2012", "-Wall", "-o", image, "rtl/aegeq_ctrl.sv", "tb/aegeq_ctrl_tb.sv"], log)
        text = run(["vvp", "-n", image], log)

    figures = {}
    for name in ("failures", "unknowns"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(found) != 1:
            sys.exit(f"the testbench printed {len(found)} lines of {name}; see {folder}/ctrl.log")
        figures[name] = int(found[0])
    if "$finish called" not in text:
        sys.exit("the testbench did not reach its end")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The logic's reset test: lw_digital in Icarus from reset, every output bit checked known."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["lw_sync.sv", "lw_rstsync.sv", "lw_startup.sv", "lw_demux.sv", "lw_vote.sv", "lw_rate.sv",
           "lw_loopfilter.sv", "lw_prbs7chk.sv", "lw_fcal.sv", "lw_ctle_search.sv", "lw_trim.sv", "lw_regs.sv", "lw_digital.sv"]
FIGURES = ("unknown_outputs", "checked_outputs")


def fail(msg):
    print(f"reset: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    """The figures of the test's log; raises ValueError when the end line or a figure is
    missing or a figure is printed twice."""
    if not re.search(r"^reset test end$", text, re.M):
        raise ValueError("the simulation did not reach its end")
    out = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times, not once")
        out[name] = int(found[0])
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset")
    os.makedirs(folder, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    image = os.path.join(folder, "tb_reset.vvp")
    sources = [os.path.join(ROOT, "rtl", s) for s in SOURCES]
    sources.append(os.path.join(ROOT, "tb", "rtl", "tb_reset.sv"))
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", image]
                          + sources, capture_output=True, text=True, timeout=300)
    if comp.returncode != 0 or not os.path.exists(image):
        fail("compile failed:\n" + comp.stdout + comp.stderr)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "tb_reset.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exit code {run.returncode}:\n" + run.stdout + run.stderr)
    try:
        result = figures(run.stdout)
    except ValueError as exc:
        fail(f"{exc}:\n{run.stdout}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown at"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {result[name]}")


if __name__ == "__main__":
    main()

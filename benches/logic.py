#!/usr/bin/env python3
"""The logic's self-checking bench: lw_digital verilated inside the C++ lane model of tb/, with
its loops closed around the model's export (tests/cases/logic_tt.txt).

Builds the harness (make harness, g++ through Verilator, no -march), runs its self-test, then
every case, and prints the harness's figures (failures, cases, lock_us_*, tracking_swing_ui,
the loop's latency in ck0 cycles from the start of a sampled period to the fine code, the
training of a ring that starts only after the second kick, fcal's time to the dead-ring error,
the temperature ramps after lock, and at each line rate of LINES the training's time and fcal's
frequency error against the rate's ring frequency, at 0 and +-100 ppm). --drift-pct sets the
ring's drift at a fixed code over 0..85 C (default TEMP_DRIFT_PCT, the dco_freq deck at tt).
Exits non-zero when the build, the self-test or the run fails, or the run does not reach its end
or leaves a figure out.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXPORT = os.path.join(ROOT, "tests", "cases", "logic_tt.txt")
TEMP_DRIFT_PCT = 4.0
# 10.3125 Gb/s at m = 1, 6.25 at m = 2, 3.125 at m = 4 and 1.25 at m = 8
LINES = ("r10g3125", "r6g25", "r3g125", "r1g25")
FIGURES = ("checks", "failures", "cases", "lock_us_nominal", "lock_us_plus_100_ppm",
           "lock_us_minus_100_ppm", "tracking_swing_ui", "loop_latency_cycles_min",
           "loop_latency_cycles_max", "fcal_us_nominal", "lock_us_second_kick", "dead_ring_error_us",
           "temp_drift_pct", "temp_ramp_us", "temp_heating_fine_start", "temp_heating_fine_end",
           "temp_cooling_fine_start", "temp_cooling_fine_end", "temp_checker_errors",
           "temp_checker_windows", "trim_code_nominal", "trim_residue_mv_nominal") + tuple(
               f"{kind}_{line}{ppm}" for line in LINES for kind in ("lock_us", "fcal_ppm")
               for ppm in ("", "_plus_100_ppm", "_minus_100_ppm"))


def fail(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    """The harness's figures; raises ValueError when its end line is missing or a figure is
    missing, repeated or not a number."""
    if not re.search(r"^harness end$", text, re.M):
        raise ValueError("the harness did not reach its end")
    out = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times, not once")
        out[name] = float(found[0])
    return out


def main():
    parser = argparse.ArgumentParser(description="the logic's self-checking bench")
    parser.add_argument("--drift-pct", type=float, default=TEMP_DRIFT_PCT,
                        help="the ring's frequency drift at a fixed code over 0..85 C (%%)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    harness_dir = os.path.join(folder, "harness")
    build = subprocess.run(["make", "-s", "-C", ROOT, "harness", f"HARNESS_DIR={harness_dir}"],
                           capture_output=True, text=True)
    harness = os.path.join(harness_dir, "logic_harness")
    if build.returncode != 0 or not os.path.exists(harness):
        fail("harness build failed:\n" + build.stdout + build.stderr)
    selftest = subprocess.run([harness, "--self-test"], capture_output=True, text=True,
                              timeout=60)
    if selftest.returncode != 0:
        fail("harness self-test failed:\n" + selftest.stdout + selftest.stderr)
    run = subprocess.run([harness, "--export", EXPORT, "--drift-pct", repr(args.drift_pct)],
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "logic.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"harness exit code {run.returncode}:\n" + run.stdout[-3000:] + run.stderr)
    try:
        result = figures(run.stdout)
    except ValueError as exc:
        fail(f"{exc}:\n{run.stdout[-3000:]}")
    for line in run.stdout.splitlines():
        if line.startswith("case ") or "FAIL" in line:
            print(line)
    for name in FIGURES:
        value = result[name]
        print(f"{name} = {int(value)}" if value == int(value) and "us" not in name
              and "fine" not in name and "mv" not in name else f"{name} = {value:g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Writes tests/cases/trained_codes.txt from the newest lane runs under build/signoff."""

import argparse
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wires_measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def newest_lane_log(build, corner):
    """command.log of the newest lane run at corner under build (a signoff output folder)."""
    logs = glob.glob(os.path.join(build, "*", "spec", "lane", corner, "command.log"))
    if not logs:
        raise ValueError(f"no lane run at {corner} under {build}")
    return max(logs, key=os.path.getmtime)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                    help="the signoff output folder that holds the lane runs")
    ap.add_argument("--run", help="the run's name for the file's first line (default: the "
                                  "logs' folders)")
    ap.add_argument("--out", default=os.path.join(ROOT, "tests", "cases", "trained_codes.txt"))
    args = ap.parse_args(argv)
    codes, logs = {}, []
    for corner in CORNERS:
        log = newest_lane_log(args.build, corner)
        codes[corner] = wires_measure.lane_codes(open(log).read())
        logs.append(os.path.relpath(log, args.build))
    source = f"the lane runs of {args.run}" if args.run else "the lane runs " + ", ".join(logs)
    with open(args.out, "w") as f:
        f.write(wires_measure.format_codes(codes, source))
    print(f"{args.out} from {source}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as err:
        print(f"trained_codes: {err}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow to clock-tree synthesis, then its own timing
sessions on parasitics estimated from placement."""

import os

import flow


def main():
    work = flow.prepare("flow_cts")
    wall, cpu = flow.run_flow(work, "cts")

    odb = os.path.join(work, "results", "asap7", flow.DESIGN, "base", "4_cts.odb")
    if not os.path.isfile(odb) or os.path.getsize(odb) == 0:
        flow.fail("the flow left no 4_cts.odb: it stopped short of clock-tree synthesis")
    try:
        rc = flow.flow_variable("SET_RC_TCL")
    except ValueError as exc:
        flow.fail(str(exc))
    corners = flow.time_corners(odb, flow.PLACEMENT_ESTIMATE.format(rc=" ".join(rc)))

    print("\n".join(flow.slack_lines(corners)))
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow, then its own timing and power sessions."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "lw_digital.sdc")
DESIGN = "lw_digital"
THREADS = 2
FLOW_MINUTES = 45              # detailed routing took 25 CPU minutes for two iterations on a 2 GHz machine
BIT_RATE = 12.8e9
CK0_PERIOD_PS = 625.0

# switching activity: PRBS data on d, up and dn, a stated default elsewhere
DATA_ACTIVITY = 0.5
DEFAULT_ACTIVITY = 0.1

# corner, Liberty list, SDC corner
TIMING_CORNERS = (("slow", "WC_NLDM_LIB_FILES", "slow"), ("fast", "BC_NLDM_LIB_FILES", "fast"))
POWER_CORNER = ("typical", "TC_NLDM_LIB_FILES", "typical")

# the logic at one corner: its Liberty, the flow's database, the SDC and the parasitics
LOAD_TCL = r"""
set ::tdet_corner {tdet_corner}
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{parasitics}
"""

# parasitics: the flow's extraction of the routed logic, or the platform's wire RC on placement
# as the flow estimates them before routing
EXTRACTED = "read_spef {spef}"
PLACEMENT_ESTIMATE = "source {rc}\nestimate_parasitics -placement"

TIMING_TCL = LOAD_TCL + r"""report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {folder}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > {folder}/hold_{corner}.rpt
# slacks and arrivals in seconds inside the timer, printed in ps
puts "lewvane setup_slack_ps [expr {{[sta::worst_slack_cmd max] * 1e12}}]"
puts "lewvane hold_slack_ps [expr {{[sta::worst_slack_cmd min] * 1e12}}]"

# the ck0 tree: arrival at every ck0 register's clock pin
set latency_min 1e9
set latency_max -1e9
foreach pin [all_registers -clock ck0 -clock_pins] {{
  foreach arrival [list [get_property $pin arrival_max_rise] [get_property $pin arrival_min_rise]] {{
    if {{$arrival < $latency_min}} {{ set latency_min $arrival }}
    if {{$arrival > $latency_max}} {{ set latency_max $arrival }}
  }}
}}
puts "lewvane clock_latency_min_ps $latency_min"
puts "lewvane clock_latency_max_ps $latency_max"

# every crossing path must be under a named bound, never timed as a same-edge path
set unbounded 0
foreach {{from to}} {{refclk ck0 ck0 refclk}} {{
  foreach path [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {{
    if {{![$path is_path_delay]}} {{ incr unbounded }}
  }}
  incr unbounded [llength [find_timing_paths -path_delay min -from [get_clocks $from] -to [get_clocks $to] -group_path_count 100000]]
}}
puts "lewvane unbounded_crossings $unbounded"
puts "lewvane end"
"""

POWER_TCL = LOAD_TCL + r"""set_power_activity -input -activity {default_activity}
set_power_activity -input_ports [get_ports {{d[*] up[*] dn[*]}}] -activity {data_activity} -clock [get_clocks ck0]
report_power > {folder}/power_typical.rpt
report_power
puts "lewvane end"
"""

CELLS_TCL = r"""
read_db {odb}
set cells 0
set area 0.0
set physical 0
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] ne "CORE"}} {{ incr physical; continue }}
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $units / $units}}]
}}
set die [$block getDieArea]
puts "lewvane cells $cells"
puts "lewvane area_um2 $area"
puts "lewvane physical_cells $physical"
puts "lewvane die_um2 [expr {{double([$die dx]) * [$die dy] / $units / $units}}]"
puts "lewvane end"
"""

LAYOUT_PY = r"""
import sys
import klayout.db as db
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
# the routing (M2 to M7 drawing) over the cell rows, which alone would fill the view
colours = {(20, 0): 0x3060ff, (30, 0): 0x20c040, (40, 0): 0xff4040, (50, 0): 0xffa020,
           (60, 0): 0xc040ff, (70, 0): 0x20d0d0}
shown = set(colours)
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in shown
    if props.visible:
        props.fill_color = props.frame_color = colours[(props.source_layer, props.source_datatype)]
        props.dither_pattern = 0
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(png, 640, 640, 0, 1, 0, db.DBox(), False)
"""


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def tagged(text, names):
    """Figures from lines `lewvane NAME VALUE` of an OpenROAD session; raises ValueError when the
    end line is missing or a figure is missing, repeated or not a finite number."""
    if not re.search(r"^lewvane end$", text, re.M):
        raise ValueError("the session did not reach its end")
    out = {}
    for name in names:
        found = re.findall(rf"^lewvane {name} (\S+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[0]!r}") from None
        if value != value or abs(value) > 1e8:
            raise ValueError(f"{name} is not a finite slack or count: {found[0]!r}")
        out[name] = value
    return out


def route_violations(log):
    """Violations left by detailed routing: the last count that the router printed, which it
    prints after its final iteration; raises ValueError when the log holds none or the routing
    did not finish."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ValueError("detailed routing printed no violation count")
    if not re.search(r"Complete detail routing", log):
        raise ValueError("detailed routing did not complete")
    return int(counts[-1])


def total_power_w(report):
    """The total of OpenSTA's report_power (W); raises ValueError on a missing or garbled row."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%?\s*$", report, re.M)
    if len(rows) != 1:
        raise ValueError(f"report_power has {len(rows)} total rows, not one")
    try:
        internal, switching, leakage, total = (float(v) for v in rows[0][:4])
    except ValueError:
        raise ValueError(f"report_power's total row is not numbers: {rows[0]}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ValueError(f"report_power's total {total} is not the sum of its parts")
    return total


def worst_of(corners, name):
    """The least of a figure over the corners (a slack: the worse one)."""
    return min(figures[name] for figures in corners.values())


def flow_variable(name):
    """A variable of the flow's platform for this design, as ORFS's make sets it."""
    run = subprocess.run(["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                          f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
                         capture_output=True, text=True, timeout=120, cwd=RUN_FOLDER)
    found = re.findall(rf"^{name}: (.*)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1 or not found[0].split():
        raise ValueError(f"make print-{name} failed:\n{run.stdout}{run.stderr}")
    return found[0].split()


def openroad(script, name):
    path = os.path.join(RUN_FOLDER, f"{name}.tcl")
    with open(path, "w") as f:
        f.write(script)
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                          path], capture_output=True, text=True, timeout=900, cwd=RUN_FOLDER)
    with open(os.path.join(RUN_FOLDER, f"{name}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"openroad {name} exit code {run.returncode}:\n{run.stdout[-3000:]}{run.stderr}")
    return run.stdout


def run_flow(work, target=None):
    """Runs the stock flow in work, to the end or to one of its make targets; returns its wall and
    CPU seconds."""
    env = dict(os.environ, NUM_CORES=str(THREADS))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(os.path.join(RUN_FOLDER, "flow.log"), "w") as log:
        try:
            run = subprocess.run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                                  f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                                  f"NUM_CORES={THREADS}"] + ([target] if target else []),
                                 stdout=log, stderr=subprocess.STDOUT, env=env, cwd=RUN_FOLDER,
                                 timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"the flow did not end within {FLOW_MINUTES} minutes (flow.log)")
    wall = time.time() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run.returncode != 0:
        tail = open(os.path.join(RUN_FOLDER, "flow.log")).read()[-3000:]
        fail(f"the flow failed (make exit code {run.returncode}):\n{tail}")
    return wall, cpu


def time_corners(odb, parasitics):
    """Setup and hold slack and the ck0 tree of the database odb with the given parasitics, one
    OpenROAD session at each timing corner."""
    try:
        libraries = {var: flow_variable(var) for _, var, _ in TIMING_CORNERS}
    except ValueError as exc:
        fail(str(exc))

    corners = {}
    for corner, var, tdet in TIMING_CORNERS:
        text = openroad(TIMING_TCL.format(tdet_corner=tdet, libs=" ".join(libraries[var]), odb=odb,
                                          sdc=SDC, parasitics=parasitics, folder=RUN_FOLDER,
                                          corner=corner), f"timing_{corner}")
        try:
            corners[corner] = tagged(text, ("setup_slack_ps", "hold_slack_ps",
                                            "clock_latency_min_ps", "clock_latency_max_ps",
                                            "unbounded_crossings"))
        except ValueError as exc:
            fail(f"timing at {corner}: {exc}")
        if corners[corner]["unbounded_crossings"] != 0:
            fail(f"timing at {corner}: {corners[corner]['unbounded_crossings']:.0f} paths between "
                 f"ck0 and refclk have no named bound in the SDC (timing_{corner}.log)")
    return corners


def slack_lines(corners):
    """A line for each corner in words, then `name = value` lines of slack (ps): the worse corner's
    setup and hold, then each corner's."""
    lines = [f"{name}: setup {figures['setup_slack_ps']:.2f} ps, hold "
             f"{figures['hold_slack_ps']:.2f} ps, ck0 tree {figures['clock_latency_min_ps']:.1f}"
             f"-{figures['clock_latency_max_ps']:.1f} ps" for name, figures in corners.items()]
    lines += [f"setup_slack_ps = {worst_of(corners, 'setup_slack_ps'):.2f}",
              f"hold_slack_ps = {worst_of(corners, 'hold_slack_ps'):.2f}"]
    for name, figures in corners.items():
        lines += [f"setup_slack_{name}_ps = {figures['setup_slack_ps']:.2f}",
                  f"hold_slack_{name}_ps = {figures['hold_slack_ps']:.2f}"]
    return lines


def report(work):
    """The routed logic's figures from the flow's results in work."""
    results = os.path.join(work, "results", "asap7", DESIGN, "base")
    logs = os.path.join(work, "logs", "asap7", DESIGN, "base")
    final = {k: os.path.join(results, f"6_final.{k}") for k in ("odb", "spef", "gds")}
    for kind, path in final.items():
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail(f"the flow left no {os.path.basename(path)}: "
                 + ("the parasitics were not extracted" if kind == "spef" else "it stopped short"))
    route_log = os.path.join(logs, "5_2_route.log")
    if not os.path.isfile(route_log):
        fail("the flow left no detailed-routing log (5_2_route.log)")
    try:
        violations = route_violations(open(route_log).read())
    except ValueError as exc:
        fail(f"5_2_route.log: {exc}")

    corners = time_corners(final["odb"], EXTRACTED.format(spef=final["spef"]))

    corner, var, tdet = POWER_CORNER
    try:
        libraries = flow_variable(var)
    except ValueError as exc:
        fail(str(exc))
    text = openroad(POWER_TCL.format(tdet_corner=tdet, libs=" ".join(libraries), odb=final["odb"],
                                     sdc=SDC, parasitics=EXTRACTED.format(spef=final["spef"]),
                                     folder=RUN_FOLDER, default_activity=DEFAULT_ACTIVITY,
                                     data_activity=DATA_ACTIVITY), "power_typical")
    try:
        tagged(text, ())
        power_w = total_power_w(text)
    except ValueError as exc:
        fail(f"power at typical: {exc}")

    text = openroad(CELLS_TCL.format(odb=final["odb"]), "cells")
    try:
        cells = tagged(text, ("cells", "area_um2", "physical_cells", "die_um2"))
    except ValueError as exc:
        fail(f"cell count: {exc}")

    png = os.path.join(RUN_FOLDER, "flow_layout.png")
    script = os.path.join(RUN_FOLDER, "layout.py")
    with open(script, "w") as f:
        f.write(LAYOUT_PY)
    lyp = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
    draw = subprocess.run([os.environ["PYTHON_EXE"], script, final["gds"], lyp, png],
                          capture_output=True, text=True, timeout=300, cwd=RUN_FOLDER)
    if draw.returncode != 0 or not os.path.isfile(png):
        fail(f"the layout image failed:\n{draw.stdout}{draw.stderr}")

    print("\n".join(slack_lines(corners)))
    print(f"route_violations = {violations}")
    for name, figures in corners.items():
        print(f"clock_latency_min_{name}_ps = {figures['clock_latency_min_ps']:.2f}")
        print(f"clock_latency_max_{name}_ps = {figures['clock_latency_max_ps']:.2f}")
    print(f"cells = {int(cells['cells'])}")
    print(f"area_um2 = {cells['area_um2']:.2f}")
    print(f"die_um2 = {cells['die_um2']:.2f}")
    print(f"logic_power_uw = {power_w * 1e6:.2f}")
    print(f"logic_energy_pj_per_bit = {power_w / BIT_RATE * 1e12:.5f}")


def prepare(bench):
    """The run folder (signoff's, or build/BENCH) with an empty work folder for the flow in it."""
    global RUN_FOLDER
    RUN_FOLDER = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", bench))
    os.makedirs(RUN_FOLDER, exist_ok=True)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    for name in ("FLOW_HOME", "PYTHON_EXE"):
        if not os.environ.get(name):
            fail(f"${name} is not set")

    work = os.path.join(RUN_FOLDER, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    return work


def main():
    work = prepare("flow")
    wall, cpu = run_flow(work)
    report(work)
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()

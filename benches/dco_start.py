"""dco_start: the clock ring's start from power-up and from its common-mode latch (command bench)."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

from lewvane import blocks  # noqa: E402
import dco_phases  # noqa: E402
import mismatch  # noqa: E402

WORKERS = 2
SEED = 1                    # delvtrand on the eight cells and the fine DAC: no run starts symmetric
N_CELLS = 8
LEAST = (0, 0)              # band, fine: the least ring current and the most capacitance
MOST = (31, 511)
PIN_RAMP = 1e-9             # s: vdd, IREF, the code pins and kick rise together from 0 V

# The power-up runs hold the kick three refclk cycles, as the logic does, because the bias line
# (2 kohm, 2 pF) brings the ring's current up only late; a longer kick finds the ring in the same
# state.
POWER_RELEASE = 30e-9       # s
KICK_EDGE = 20e-12          # s
LATCH_KICK = 1e-9           # s: the latch runs leave the ring in its latch 1 ns, then kick 2 ns
LATCH_RELEASE = 3e-9        # s
RUN_AFTER_RELEASE = 8e-9    # s: the start and at least eight settled half-cycles at the slowest
LATCH_HIGH = 0.6            # of vdd: the high outputs of the latch's odd cells

# start of a phase: half-cycles of d_k = v(php<k>) - v(phn<k>) against its settled swing
SETTLED_HALF_CYCLES = 4
SETTLED_SPREAD = 0.10
MIN_SETTLED_SWING = 0.2     # V
FULL_SWING = 0.8
MIN_FULL_HALF_CYCLES = 8


class NoStart(ValueError):
    """A phase of the ring never reached a full-swing differential oscillation."""


def half_cycles(t, d, after):
    """(start time, peak |d|) of every whole half-cycle of d after time `after`: the time is the
    zero crossing that opens it (linear between samples), the peak the greatest |d| up to the
    next crossing."""
    t, d = np.asarray(t, float), np.asarray(d, float)
    if t.ndim != 1 or t.shape != d.shape or len(t) < 2:
        raise ValueError("waveform: time and value must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))):
        raise ValueError("waveform holds a non-finite value")
    if not np.all(np.diff(t) > 0):
        raise ValueError("waveform: time does not rise")
    keep = t >= after
    t, d = t[keep], d[keep]
    above = d > 0
    idx = np.nonzero(above[:-1] != above[1:])[0]
    crossings = [t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i]) for i in idx]
    out = []
    for k in range(len(idx) - 1):
        out.append((crossings[k], float(np.max(np.abs(d[idx[k] + 1:idx[k + 1] + 1])))))
    return out


def settled_swing(cycles, what="phase"):
    """Mean peak |d| of the last SETTLED_HALF_CYCLES half-cycles; raises NoStart when there are
    fewer, when they spread by more than SETTLED_SPREAD, or when they are below
    MIN_SETTLED_SWING."""
    if len(cycles) < SETTLED_HALF_CYCLES:
        raise NoStart(f"{what}: {len(cycles)} half-cycles, no oscillation")
    peaks = np.array([p for _, p in cycles[-SETTLED_HALF_CYCLES:]])
    mean = float(peaks.mean())
    if mean < MIN_SETTLED_SWING:
        raise NoStart(f"{what}: settled peak {mean * 1e3:.1f} mV, below "
                      f"{MIN_SETTLED_SWING * 1e3:.0f} mV")
    if np.max(np.abs(peaks - mean)) > SETTLED_SPREAD * mean:
        raise NoStart(f"{what}: the last half-cycles' peaks spread by more than "
                      f"{SETTLED_SPREAD:.0%}, not settled by the run's end")
    return mean


def phase_start(t, d, release, what="phase"):
    """Time at which d's full-swing oscillation begins: the opening crossing of the first
    half-cycle after release from which every half-cycle to the run's end peaks at FULL_SWING of
    the settled swing or more, with at least MIN_FULL_HALF_CYCLES of them."""
    cycles = half_cycles(t, d, release)
    level = FULL_SWING * settled_swing(cycles, what)
    first = len(cycles)
    while first > 0 and cycles[first - 1][1] >= level:
        first -= 1
    if len(cycles) - first < MIN_FULL_HALF_CYCLES:
        raise NoStart(f"{what}: {len(cycles) - first} full-swing half-cycles before the run's "
                      f"end, fewer than {MIN_FULL_HALF_CYCLES}")
    return cycles[first][0]


def ring_start(t, diffs, release):
    """Start time of the ring after release (s): the latest of its phases' starts."""
    if len(diffs) != N_CELLS:
        raise ValueError(f"{len(diffs)} differential phases, expected {N_CELLS}")
    return max(phase_start(t, d, release, f"phase {k}") for k, d in enumerate(diffs)) - release


def worst_start(starts):
    """(run, start) of the latest start over the runs; raises when a run has no start."""
    if not starts:
        raise ValueError("no runs")
    for run, value in starts.items():
        if value is None or not np.isfinite(value) or value < 0:
            raise NoStart(f"run {run}: no start measured ({value})")
    run = max(starts, key=lambda r: starts[r])
    return run, starts[run]


def seeded_ring(netlist, seed):
    """Subcircuit lw_dco_seeded: lw_dco with every device of its eight cells and fine DAC given
    delvtrand from the seed."""
    base = open(netlist).read()
    rng = np.random.default_rng(seed)
    cells = [f"lw_dco_cell_s{k}" for k in range(N_CELLS)]
    text = "".join(mismatch.with_mismatch(base, "lw_dco_cell", name, rng)[0] + "\n"
                   for name in cells)
    text += mismatch.with_mismatch(base, "lw_fine_dac", "lw_fine_dac_s", rng)[0] + "\n"
    level = dco_phases.ring_level(cells, "lw_fine_dac_s")
    if level.count(".subckt lw_dco ") != 1:
        raise ValueError("spice/lw_dco.sp: no single .subckt lw_dco line")
    return text + level.replace(".subckt lw_dco ", ".subckt lw_dco_seeded ")


def _replace_one(lines, match, new):
    """Replaces the one line that match accepts by new, or by new(line) where new is callable."""
    hits = [k for k, line in enumerate(lines) if match(line)]
    if len(hits) != 1:
        raise ValueError(f"the ring's deck lines: {len(hits)} matches where one was expected "
                         f"({new!r})")
    lines[hits[0]] = new(lines[hits[0]]) if callable(new) else new


def _pwl(points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def release_time(kind):
    """The kick's release (s) in a run of this kind."""
    return POWER_RELEASE if kind == "power" else LATCH_RELEASE


def start_deck(header, netlist, kind, band, fine, seed=SEED, tstop=None, release=None):
    """The ring's deck for one run, phases loaded as in the training's decks. kind: "power" (all
    nodes from 0 V, vdd, IREF, code pins and kick ramped, kick released at POWER_RELEASE),
    "latch" (.ic at the common-mode latch, kick from LATCH_KICK to LATCH_RELEASE) or "hold" (the
    same latch with the kick low throughout)."""
    if kind not in ("power", "latch", "hold"):
        raise ValueError(f"unknown run kind {kind}")
    vdd = blocks.header_vdd(header)
    if release is None:
        release = release_time(kind)
    tstop = release + RUN_AFTER_RELEASE if tstop is None else tstop
    lines = blocks._dco_lines(f"* dco_start: {kind} run at band {band} fine {fine}, seed {seed}",
                              header, netlist, band, ROOT)
    level = os.path.join(ROOT, "spice", "lw_dco.sp")
    _replace_one(lines, lambda s: s.startswith(".include ") and s.endswith(level),
                 seeded_ring(netlist, seed))
    _replace_one(lines, lambda s: s.startswith("Xdco ") and s.endswith(" lw_dco"),
                 lambda s: s + "_seeded")
    ramp = kind == "power"
    up = _pwl([(0, 0), (PIN_RAMP, vdd)]) if ramp else f"dc {vdd:g}"
    _replace_one(lines, lambda s: s.split()[:3] == ["Vdd", "vdd", "0"], f"Vdd vdd 0 {up}")
    iref = _pwl([(0, 0), (PIN_RAMP, blocks.IREF)]) if ramp else f"dc {blocks.IREF:g}"
    _replace_one(lines, lambda s: s.startswith("Iref "), f"Iref vdd iref {iref}")
    for k, bit in enumerate(blocks.code_bits(band, blocks.BAND_BITS)):
        _replace_one(lines, lambda s, k=k: s.startswith(f"Vb{k} "),
                     f"Vb{k} b{k}_s 0 {up if bit else 'dc 0'}")
    for k, bit in enumerate(blocks.code_bits(fine, blocks.FINE_BITS)):
        lines += [f"Vf{k} f{k}_s 0 {up if bit else 'dc 0'}", f"Rf{k} f{k}_s f{k} 1k"]

    edge = release + KICK_EDGE
    if kind == "power":
        kick = _pwl([(0, 0), (PIN_RAMP, vdd), (release, vdd), (edge, 0)])
    elif kind == "latch":
        kick = _pwl([(0, 0), (LATCH_KICK, 0), (LATCH_KICK + KICK_EDGE, vdd),
                     (release, vdd), (edge, 0)])
    else:
        kick = "dc 0"
    _replace_one(lines, lambda s: s.startswith("Vkick "), f"Vkick kick_s 0 {kick}")
    if kind != "power":
        ic = []
        for k in range(N_CELLS):
            level_v = LATCH_HIGH * vdd if k % 2 else 0.0
            ic += [f"v(php{k})={level_v:.4g}", f"v(phn{k})={level_v:.4g}"]
        lines.append(".ic " + " ".join(ic))

    diffs = " ".join(f"v(php{k})-v(phn{k})" for k in range(N_CELLS))
    lines += [blocks.DCO_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {blocks.DCO_TSTEP:g} {tstop:g}" + (" uic" if ramp else ""),
              "let tend = time[length(time) - 1]", "print tend",
              f"meas tran vtune_release find v(xdco.vtune) at={release:g}",
              f"meas tran vtune_end find v(xdco.vtune) at={tstop:g}",
              f"wrdata {kind}_b{band:02d}_f{fine:03d}.txt {diffs}",
              ".endc", ".end", ""]
    return "\n".join(lines), tstop


def start_from_file(path, release):
    """Start time after release (s) from a run's table of time and the eight d_k; raises
    NgspiceError on a missing or garbled table and NoStart on a ring that does not start."""
    data = blocks.read_table(path, N_CELLS + 1)
    return ring_start(data[0], data[1:], release)


def run_start(folder, header, netlist, kind, band, fine):
    """Start time after the kick's release (s) of one run, and its log; raises NoStart. A run
    whose operating point fails under KLU runs again with the sparse solver, as the ring's
    other decks do (ss, the latch at band 31 fine 511)."""
    name = f"{kind}_b{band:02d}_f{fine:03d}"
    deck, tstop = start_deck(header, netlist, kind, band, fine)
    log, _ = blocks.run_ring_deck(folder, name, deck)
    blocks.require_end(blocks._value(log, "tend"), tstop, f"run {name}")
    return start_from_file(os.path.join(folder, name + ".txt"), release_time(kind)), log


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--hold", action="store_true",
                        help="run only the latch with the kick held low, at the least current")
    args = parser.parse_args(argv)
    header = blocks.env("SIGNOFF_HEADER")
    netlist = blocks.env("SIGNOFF_NETLIST")
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", os.getcwd()), "dco_start")
    os.makedirs(folder, exist_ok=True)

    if args.hold:
        deck, tstop = start_deck(header, netlist, "hold", *LEAST)
        name = "hold_b%02d_f%03d" % LEAST
        log = blocks.run_ngspice(folder, name, deck)
        blocks.require_end(blocks._value(log, "tend"), tstop, f"run {name}")
        data = blocks.read_table(os.path.join(folder, name + ".txt"), N_CELLS + 1)
        late = data[0] >= LATCH_RELEASE
        print(f"hold_peak_mv = {1e3 * np.max(np.abs(data[1:, late])):.2f}")
        try:
            print(f"hold_start_ns = {1e9 * ring_start(data[0], data[1:], LATCH_RELEASE):.3f}")
        except NoStart as err:
            print(f"hold: no start ({err})")
        return 0

    runs = [("power", *LEAST), ("power", *MOST), ("latch", *LEAST), ("latch", *MOST)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_start, folder, header, netlist, *r) for r in runs]
        results = {}
        failed = []
        for (kind, band, fine), job in zip(runs, jobs):
            tag = f"{kind}_b{band:02d}_f{fine:03d}"
            try:
                results[tag] = job.result()[0]
                print(f"start_ns_{tag} = {results[tag] * 1e9:.3f}")
            except NoStart as err:
                failed.append(f"{tag}: {err}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if failed:
        raise NoStart("no start in " + "; ".join(failed))
    run, worst = worst_start(results)
    print(f"start_ns is the run {run}")
    print(f"start_ns = {worst * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.NgspiceError, blocks.UnsetVariable, ValueError, KeyError) as err:
        print(f"dco_start bench failed: {err}", file=sys.stderr)
        sys.exit(1)

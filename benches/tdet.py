#!/usr/bin/env python3
"""The tdet bench: lw_retime + lw_tdet, the transition rule, hold and setup margins."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from lewvane import raw  # noqa: E402
from lewvane.blocks import NgspiceError, UnsetVariable, env, osdi_path  # noqa: E402
from lewvane.measure import crossings  # noqa: E402

T_CK = 625e-12                 # DCO period, one word
T_PH = T_CK / 16               # phase spacing
T0 = 400e-12                   # phase 0 of word 0
EDGE = 10e-12                  # sample edges
R_SOURCE = 2e3                 # sampler latch output resistance
C_LOAD = 0.5e-15               # one kit flop's D pin
TSTEP_MAX = 2e-12              # a longer step moves the hold margin
LATENCY = 3                    # word k leaves the detector on ck0 edge k + 3
T_SETTLED = T0 + T_CK          # from uic: every flop has been clocked from the zero word
SIGMA_1FIN = 10e-3             # threshold sigma of a 1-fin device
MISMATCH_SEEDS = {"tt": (), "ss": (), "ff": (1, 2)}
Y_SETTLED = 0.2                # fractions of vdd
X_ARRIVED = 0.8
X_HIGH = 0.5
BLOCKS = ("lw_retime", "lw_tdet")

# every (direction, position) transition, and every d, up and dn bit toggled
WALK = ["0000000000000000", "1000000101100000", "0001000010011100", "0100011000110000",
        "0010111111000010", "0000101111101000", "0011110000001101", "0000000100000101"]
STRESS = ["0101010101010101",   # E = 0, D = 1: every d and dn flop and up1..7 evaluate
          "0000000000000000",   # and all their inputs rise just after the edge
          "1111111011111110",   # seven ones in each group of eight phases
          "0000000100000001",   # seven zeros in each group
          "1111111111111100",   # seven ones on D<0..6>
          "0000000000000011",   # seven zeros on D<0..6>
          "1010101010101010",   # E = 1, D = 0: up and dn through the other pass gates
          "1111111111111111"]   # eight ones everywhere
WORDS = WALK + STRESS
SEEDED_WORDS = ["0" * 16] + STRESS     # the mismatch runs: the stress words only
SPICEINIT = """set num_threads=1
set filetype=binary
set ng_nomodcheck
set norefvalue
osdi {osdi}
"""


class BenchError(RuntimeError):
    """A simulation or measurement that cannot give a trustworthy figure."""


# the rule and the flops


def rule(words):
    """Expected d, up, dn bits (24 a word: d0..d7, up0..up7, dn0..dn7) of each word.

    words: strings or lists of 16 samples in phase order. D<-1> of word 0 is 0.
    """
    out = []
    prev_d7 = 0
    for w in words:
        s = [int(c) for c in w]
        if len(s) != 16 or any(b not in (0, 1) for b in s):
            raise BenchError(f"a word must hold 16 samples of 0 or 1: {w!r}")
        e, d = s[0::2], s[1::2]
        up = [(prev_d7 if i == 0 else d[i - 1]) ^ e[i] for i in range(8)]
        dn = [e[i] ^ d[i] for i in range(8)]
        out.append(d + up + dn)
        prev_d7 = d[7]
    return out


OUTPUTS = [f"d{i}" for i in range(8)] + [f"up{i}" for i in range(8)] + [f"dn{i}" for i in range(8)]


def flops():
    """(x node, y node, clock net) of every flop of the two blocks, as the bench names them."""
    out = []
    for p in range(16):
        cols = (("a", "ck12"), ("b", "ck4"), ("c", "ck0")) if p < 8 else (("b", "ck4"), ("c", "ck0"))
        for col, ck in cols:
            out.append((f"xret.{col}{p}x", f"xret.{col}{p}y", ck))
    for i in range(8):
        for g in ("fd", "fu", "fn"):
            out.append((f"xdet.{g}{i}x", f"xdet.{g}{i}y", "ck0"))
    return out


# mismatch


DEVICE = re.compile(r"^([MN]\S*)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(nmos_lvt|pmos_lvt)\b(.*)$", re.I)


def add_mismatch(netlist, seed, sigma_1fin=SIGMA_1FIN, blocks=BLOCKS):
    """The netlist text with delvtrand on every device of the named subcircuits.

    Shifts are drawn in the order the devices appear, from numpy's default generator seeded
    with seed, sigma sigma_1fin / sqrt(nfin). Returns (text, number of devices changed).
    """
    rng = np.random.default_rng(seed)
    lines = netlist.splitlines()
    out, inside, count = [], None, 0
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"] and len(words) > 1:
            inside = words[1].lower() if words[1].lower() in blocks else None
        elif low[:1] == [".ends"]:
            inside = None
        m = DEVICE.match(line) if inside else None
        if m:
            if "delvtrand" in line.lower():
                raise BenchError(f"device already carries delvtrand: {line}")
            fins = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line, re.I)
            if not fins:
                raise BenchError(f"device without nfin: {line}")
            nfin = float(fins.group(1))
            shift = rng.normal(0.0, sigma_1fin / np.sqrt(nfin))
            line = f"{line} delvtrand={shift:.6g}"
            count += 1
        out.append(line)
    if count == 0:
        raise BenchError(f"no device of {', '.join(blocks)} found in the netlist")
    return "\n".join(out) + "\n", count


# measurements


def first_below(t, v, level, t_start, t_stop):
    """First time in [t_start, t_stop] at which v is below level (interpolated), or None."""
    i0 = np.searchsorted(t, t_start)
    i1 = np.searchsorted(t, t_stop, side="right")
    below = np.flatnonzero(v[i0:i1] < level)
    if below.size == 0:
        return None
    j = i0 + below[0]
    if j == 0:
        return float(t[0])
    v0, v1 = v[j - 1] - level, v[j] - level
    return float(max(t[j - 1] + (t[j] - t[j - 1]) * v0 / (v0 - v1), t_start))


def first_entry(t, v, level, above, t_start, t_stop):
    """First time in [t_start, t_stop] at which v is beyond level (above or below), or None."""
    if above:
        return first_below(t, -v, -level, t_start, t_stop)
    return first_below(t, v, level, t_start, t_stop)


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def clock_edges(t, ck, vdd):
    """Rising and falling 50 % crossings of a clock."""
    rise = crossings(t, ck, 0.5 * vdd, 0.1 * vdd, "rising")
    fall = crossings(t, ck, 0.5 * vdd, 0.1 * vdd, "falling")
    if rise.size == 0 or fall.size == 0:
        raise BenchError("the clock never toggles")
    return rise, fall


def hold_margins(t, x, y, ck, vdd, t_from=0.0):
    """Margins (s) of one flop: y settling low before the next word pulls x down.

    For each rising clock edge at which x is high (y evaluates low) and x then falls below
    X_ARRIVED x vdd before the clock falls: the time of that fall minus the time y first falls
    below Y_SETTLED x vdd (negative when y settles later). A y that never settles before the
    clock falls gives the x fall time minus the clock's fall. Edges before t_from (the run's
    start-up) are left out. Returns the list of margins (empty: no race at this flop).
    """
    rise, fall = clock_edges(t, ck, vdd)
    margins = []
    for te in rise[rise > t_from]:
        after = fall[fall > te]
        if after.size == 0:
            continue
        tf = after[0]
        if value_at(t, x, te) < X_HIGH * vdd:
            continue
        tx = first_below(t, x, X_ARRIVED * vdd, te, tf)
        if tx is None:
            continue
        ty = first_below(t, y, Y_SETTLED * vdd, te, tf)
        margins.append(tx - ty if ty is not None else tx - tf)
    return margins


def setup_margins(t, x, ck, vdd, t_from=0.0):
    """Margins (s) of one flop: x settled in its new state before the clock's rise.

    For each rising clock edge after which x has crossed 50 % of vdd since the clock's last
    fall: the edge time minus the time x then entered its new state's band (above X_ARRIVED or
    below Y_SETTLED x vdd). Settling after the edge gives a negative margin; never settling
    before the clock's next fall gives the edge time minus that fall. Edges before t_from (the
    run's start-up) are left out.
    """
    rise, fall = clock_edges(t, ck, vdd)
    cross = crossings(t, x, 0.5 * vdd, 0.05 * vdd, "both")
    margins = []
    for te in rise[rise > t_from]:
        before, after = fall[fall < te], fall[fall > te]
        if before.size == 0 or after.size == 0:
            continue
        changed = cross[(cross > before[-1]) & (cross < te)]
        if changed.size == 0:
            continue
        tc = changed[-1]
        high = value_at(t, x, tc + 1e-13) > 0.5 * vdd
        ts = first_entry(t, x, (X_ARRIVED if high else Y_SETTLED) * vdd, high, tc, after[0])
        margins.append(te - (ts if ts is not None else after[0]))
    return margins


def read_bits(t, nets, instants, vdd):
    """Logic levels of each net at each instant: 1, 0, or None between 30 % and 70 % of vdd or
    more than 10 % of vdd beyond the rails."""
    out = []
    for when in instants:
        row = []
        for v in nets:
            level = value_at(t, v, when)
            if level < -0.1 * vdd or level > 1.1 * vdd:
                row.append(None)
            else:
                row.append(1 if level > 0.7 * vdd else 0 if level < 0.3 * vdd else None)
        out.append(row)
    return out


def count_errors(got, expected):
    """Bits of got (rows of 1, 0, None) that differ from expected; None counts as wrong."""
    if len(got) != len(expected):
        raise BenchError(f"{len(got)} words read against {len(expected)} expected")
    errors, checked = 0, 0
    for g, e in zip(got, expected):
        if len(g) != len(e):
            raise BenchError("a word read has the wrong width")
        for a, b in zip(g, e):
            checked += 1
            errors += a is None or a != b
    return errors, checked


def tco(t, ck_rise, outputs, expected, vdd, first_word=1):
    """Clock-to-output times (s) of every output change: output 50 % minus ck0 50 %.

    Word k leaves the detector on ck0 edge k + LATENCY (edges counted from 0); each bit that
    differs from the word before is timed from that edge, within a quarter period.
    """
    times = []
    for k in range(max(first_word, 1), len(expected)):
        n = k + LATENCY
        if n >= len(ck_rise):
            raise BenchError(f"ck0 edge {n} missing (the run holds {len(ck_rise)})")
        te = ck_rise[n]
        for j, v in enumerate(outputs):
            if expected[k][j] == expected[k - 1][j]:
                continue
            i0 = np.searchsorted(t, te - 5e-12)
            i1 = np.searchsorted(t, te + T_CK / 4, side="right")
            direction = "rising" if expected[k][j] else "falling"
            c = crossings(t[i0:i1], v[i0:i1], 0.5 * vdd, 0.1 * vdd, direction)
            if c.size == 0:
                times.append(np.inf)
                continue
            times.append(float(c[0] - te))
    return times


# the deck


def stimulus(words, vdd, tsq):
    """Sample sources: behavioural PWL (no breakpoints) behind R_SOURCE."""
    lines = []
    for p in range(16):
        pts = [(0.0, 0.0)]
        level = 0
        for k, w in enumerate(words):
            b = int(w[p])
            if b != level:
                tc = T0 + k * T_CK + p * T_PH + tsq
                pts += [(tc - EDGE / 2, level * vdd), (tc + EDGE / 2, b * vdd)]
                level = b
        # a last point far out: pwl() extrapolates its last segment
        pts.append((1.0, level * vdd))
        args = ", ".join(f"{a:.9g}, {v:.6g}" for a, v in pts)
        lines.append(f"Bs{p} sp{p} 0 V=pwl(time, {args})")
        lines.append(f"Rs{p} sp{p} s{p} {{{R_SOURCE:g}*rscale}}")
    return lines


def deck(header, netlist, words, vdd, t_stop, tmax=TSTEP_MAX):
    # the samplers' clock-to-q at this supply
    tsq = 60e-12 + (0.70 - vdd) * 571e-12
    save = (["vdd", "ck0", "ck4", "ck12"] + [f"s{p}" for p in range(16)] + OUTPUTS
            + [n for f in flops() for n in f[:2]])
    lines = ["tdet bench run (written by benches/tdet.py)",
             f".include {header}", f".include {netlist}", "",
             "* the two blocks on vddd (their power), the stimulus and loads on vdd",
             "Vdd vdd 0 {vdd}", "Vdut vddd 0 {vdd}",
             "Xret " + " ".join(f"s{p}" for p in range(16)) + " ck0 ck4 ck12 "
             + " ".join(f"r{p}" for p in range(16)) + " vddd 0 lw_retime",
             "Xdet " + " ".join(f"r{p}" for p in range(16)) + " ck0 " + " ".join(OUTPUTS)
             + " vddd 0 lw_tdet", "",
             "* clocks: the complement of phases 0, 4, 12, as lw_ck2cmos gives it (15 ps edges, 2.5 kohm:",
             "* its 4-fin output stage), into the lane's clock buffers; the dummy phases held"]
    ports = []
    for ph in range(16):
        if ph in (0, 4, 12):
            td = T0 + ph * T_PH - 7.5e-12
            lines.append(f"Vckb{ph} ckg{ph} 0 PWL(0 {vdd:g} 15p 0 312.5p 0 327.5p {vdd:g} 625p {vdd:g}) "
                         f"r=0 td={td:.6g}")
            lines.append(f"Rckb{ph} ckg{ph} ckb{ph} {{2.5k*rscale}}")
            ports.append(f"ckb{ph}")
        else:
            ports.append("vdd")
    lines.append("Xck " + " ".join(ports) + " ck0 ck4 ck12 vdd 0 lw_ckdist")
    lines += ["", "* samples"] + stimulus(words, vdd, tsq)
    lines += ["", "* the next stage: one kit flop's D pin on each output"]
    lines += [f"Cl{n} {n} 0 {{{C_LOAD:g}*cscale}}" for n in OUTPUTS]
    lines += ["", ".options klu method=gear rshunt=1e9",
              ".control",
              "save " + " ".join(f"v({n})" for n in save) + " i(vdut)",
              "* uic: the operating point failed under KLU with some mismatch seeds (timestep too small",
              "* at the initial point); the words start from zeros, so the run settles before word 1",
              f"tran {tmax:g} {t_stop:.6g} 0 {tmax:g} uic",
              "write run.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, t_stop):
    """One ngspice run in its own folder; returns (raw vectors, CPU seconds)."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(path, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(osdi=osdi_path()))
    before = os.times()
    r = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=path)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    log = open(os.path.join(path, "run.log"), errors="replace").read()
    if r.returncode != 0:
        raise BenchError(f"ngspice exited {r.returncode} (see {path}/run.log)")
    m = re.search(r"^.*(?:^\s*Error|[Ee]rror:|aborted|[Tt]imestep too small).*$", log, re.M)
    if m:
        raise BenchError(f"ngspice: {m.group(0).strip()} (see {path}/run.log)")
    plot = raw.read_raw(os.path.join(path, "run.raw"))
    raw.check_end(plot.vectors["time"], t_stop, tol=1e-12)
    return plot.vectors, cpu


def measure(vec, words, vdd):
    """Figures of one run: errors, checked, hold and setup margins, clock-to-output times."""
    names = {k.lower(): k for k in vec}

    def v(n):
        key = names.get(f"v({n})".lower()) or names.get(n.lower())
        if key is None:
            raise BenchError(f"vector {n} missing from the run")
        raw.require(vec, [key])
        return vec[key]

    t = vec["time"]
    ck = {c: v(c) for c in ("ck0", "ck4", "ck12")}
    ck0_rise, _ = clock_edges(t, ck["ck0"], vdd)
    expected = rule(words)
    n_words = len(words)
    if len(ck0_rise) < n_words + LATENCY + 1:
        raise BenchError(f"{len(ck0_rise)} ck0 edges, fewer than the {n_words + LATENCY + 1} needed")

    # samples read back at mid-period
    s = [v(f"s{p}") for p in range(16)]
    mid = [[T0 + k * T_CK + p * T_PH + 330e-12 for p in range(16)] for k in range(n_words)]
    sample_errors = 0
    for k, w in enumerate(words):
        for p in range(16):
            got = read_bits(t, [s[p]], [mid[k][p]], vdd)[0][0]
            sample_errors += got is None or got != int(w[p])

    # outputs read where the logic captures them: the ck0 edge after the detector's
    out = [v(n) for n in OUTPUTS]
    instants = [ck0_rise[k + LATENCY + 1] for k in range(1, n_words)]
    got = read_bits(t, out, instants, vdd)
    errors, checked = count_errors(got, expected[1:])

    hold, setup = [], []
    for xn, yn, ckn in flops():
        flop = xn[:-1]
        hold += [(m, flop) for m in hold_margins(t, v(xn), v(yn), ck[ckn], vdd, T_SETTLED)]
        setup += [(m, flop) for m in setup_margins(t, v(xn), ck[ckn], vdd, T_SETTLED)]
    if not hold:
        raise BenchError("no hold race found: the stress words did not reach the flops")
    if not setup:
        raise BenchError("no setup case found")
    hold_worst, setup_worst = min(hold), min(setup)
    times = tco(t, ck0_rise, out, expected, vdd)
    if not times or not np.all(np.isfinite(times)):
        raise BenchError("an output did not change where the rule says it must")
    i_dut = vec[names.get("i(vdut)") or names.get("vdut#branch")]
    ia = np.searchsorted(t, ck0_rise[LATENCY + 1])
    ib = np.searchsorted(t, ck0_rise[n_words + LATENCY])
    power = -_trapezoid(i_dut[ia:ib], t[ia:ib]) / (t[ib] - t[ia]) * vdd
    return {"errors": errors + sample_errors, "checked": checked,
            "hold": hold_worst[0], "hold_at": hold_worst[1], "n_hold": len(hold),
            "setup": setup_worst[0], "setup_at": setup_worst[1], "n_setup": len(setup),
            "tco_min": min(times), "tco_max": max(times), "power": power}


def worst(results):
    """The bench's figures over its runs (name -> measure() result); the nominal run must be in."""
    if "nominal" not in results:
        raise BenchError("no nominal run")
    runs = list(results.values())
    return {"errors": sum(r["errors"] for r in runs),
            "checked": sum(r["checked"] for r in runs),
            "hold_margin_ps": min(r["hold"] for r in runs) * 1e12,
            "setup_margin_ps": min(r["setup"] for r in runs) * 1e12,
            "tco_min_ps": min(r["tco_min"] for r in runs) * 1e12,
            "tco_max_ps": max(r["tco_max"] for r in runs) * 1e12,
            "power_uw": results["nominal"]["power"] * 1e6}


def _trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tdet bench (run through signoff)")
    parser.add_argument("--tmax", type=float, default=TSTEP_MAX * 1e12,
                        help="largest time step, ps (bring-up runs only)")
    parser.add_argument("--seeds", default=None,
                        help="comma-separated mismatch seeds, or 'none' (bring-up runs only)")
    args = parser.parse_args(argv)

    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    env("PDK_ROOT")
    folder, corner = env("SIGNOFF_DIR"), env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    seeds = MISMATCH_SEEDS.get(corner, ())
    if args.seeds is not None:
        seeds = () if args.seeds == "none" else tuple(int(x) for x in args.seeds.split(","))
    text = open(netlist).read()

    runs = [("nominal", netlist, WORDS)]
    for seed in seeds:
        mm, _ = add_mismatch(text, seed)
        path = os.path.join(folder, f"netlist_seed{seed}.spice")
        with open(path, "w") as f:
            f.write(mm)
        runs.append((f"seed{seed}", path, SEEDED_WORDS))

    results, cpu = {}, 0.0
    for name, nl, words in runs:
        t_stop = T0 + (len(words) + LATENCY) * T_CK + 100e-12
        vec, c = run(folder, name, deck(header, nl, words, vdd, t_stop, args.tmax * 1e-12), t_stop)
        cpu += c
        results[name] = measure(vec, words, vdd)
        r = results[name]
        print(f"# {name}: errors {r['errors']}, hold {r['hold']*1e12:.2f} ps ({r['hold_at']}) over "
              f"{r['n_hold']} races, setup {r['setup']*1e12:.2f} ps ({r['setup_at']}) over "
              f"{r['n_setup']} cases, tco "
              f"{r['tco_min']*1e12:.2f}-{r['tco_max']*1e12:.2f} ps, {c:.0f} CPU s")
    for name, value in worst(results).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, UnsetVariable, NgspiceError, raw.RawFileError, OSError) as e:
        print(f"tdet: {e}", file=sys.stderr)
        sys.exit(1)

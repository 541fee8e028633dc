"""dco: the clock ring at one corner (command bench)."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

from lewvane import blocks  # noqa: E402
import dco_measure  # noqa: E402
import dco_phases  # noqa: E402

WORKERS = 2                # three at a time slowed the lanes beside it in CI
SEEDS = tuple(range(1, 9))
FINE_CODES = (0, 128, 256, 384, 511)
FINE_MID = dco_measure.FINE_MID
FINE_TOP = dco_measure.N_FINE - 1
TOP_BAND = 31
PUSH_MV = 10.0
N_CELLS = 8
TEMP_ENDS = (0.0, 85.0)  # C: the range the loop must hold after training
SEEDS_SLOW = 0.96          # the slowest seed's ring in the phase window: 1.3 % under 1.6 GHz seen
REACH_LOW, REACH_HIGH = dco_measure.reach_codes()
OVERSAMPLING = (1, 2, 4, 8)
F_10G3125 = 10.3125e9 / dco_measure.BITS_PER_PERIOD  # Hz: 10.3125 Gb/s at m = 1


def header_with(header, folder, pattern, value, name):
    """A copy of the corner's header, folder/name, with the one number after pattern (a line's
    start, e.g. a .param or .temp) set to value."""
    text = open(header).read()
    new, n = re.subn(rf"^({pattern})[0-9.eE+-]+", rf"\g<1>{value:.6g}", text, flags=re.M | re.I)
    if n != 1:
        raise blocks.NgspiceError(f"header {header}: expected one {pattern!r} line, found {n}")
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(new)
    return path


def shifted_header(header, folder, dv):
    """A copy of the corner's header with vdd moved by dv volts."""
    return header_with(header, folder, r"\.param\s+vdd\s*=\s*", blocks.header_vdd(header) + dv,
                       f"header_{'up' if dv > 0 else 'down'}.sp")


def header_temp(header):
    """The corner's temperature (C), read from the header's .temp."""
    m = re.search(r"^\.temp\s+([0-9.eE+-]+)", open(header).read(), re.M | re.I)
    if not m:
        raise blocks.NgspiceError(f"header {header} sets no .temp")
    return float(m.group(1))


def header_at(header, folder, temp):
    """A copy of the corner's header at another temperature (C)."""
    return header_with(header, folder, r"\.temp\s+", temp, f"header_{temp:g}c.sp")


def tstop_for(freq):
    """A run window that holds the skip and two periods at 80 % of freq (or the default)."""
    if freq is None:
        return blocks.DCO_TSTOP
    return min(blocks.DCO_TSTOP, round(blocks.DCO_SKIP + 2.0 / (0.8 * freq) + 0.1e-9, 12))


def run_dco(folder, header, netlist, band, fine, tag="", freq_hint=None, probes=(),
            ring_source=False):
    """Frequency (Hz) and the log of one run."""
    return blocks.dco_run(folder, f"dco{tag}_b{band:02d}_f{fine:03d}", header, netlist, band,
                          fine, ROOT, tstop_for(freq_hint), probes, ring_source)


def search_band(freq_at, pool, target=dco_measure.F_TARGET, top=TOP_BAND):
    """fcal's nearer-band rule with few runs: returns (band, {band: Hz at mid fine}, the two
    neighbouring bands compared).
    freq_at(band, hint) -> Hz, hint the expected frequency (None for the two ends)."""
    seen = {}

    def measure(bands):
        new = [b for b in bands if b not in seen and 0 <= b <= top]
        hints = [None if len(seen) < 2 else
                 1 / (1 / seen[0] + (1 / seen[top] - 1 / seen[0]) * b / top) for b in new]
        for b, f in zip(new, pool.map(freq_at, new, hints)):
            seen[b] = f

    measure([0, top])
    if not min(seen.values()) <= target <= max(seen.values()):
        raise ValueError(f"{target / 1e6:.1f} MHz outside the bands' range at mid fine: "
                         f"{min(seen.values()) / 1e6:.1f} .. {max(seen.values()) / 1e6:.1f} MHz")
    guess = (1 / target - 1 / seen[0]) / (1 / seen[top] - 1 / seen[0]) * top
    measure([int(np.floor(guess)), int(np.floor(guess)) + 1])
    while True:
        bands = sorted(seen)
        a, b = next((a, b) for a, b in zip(bands, bands[1:])
                    if min(seen[a], seen[b]) <= target <= max(seen[a], seen[b]))
        if b == a + 1:
            break
        measure([a + 1] if abs(seen[a] - target) < abs(seen[b] - target) else [b - 1])
    return (a if abs(seen[a] - target) <= abs(seen[b] - target) else b), seen, (a, b)


def local_lsb_hz(freq_by_fine, code):
    """The sweep's step per code in the segment that holds code; the sweep's mean step where
    that segment does not rise (dco_measure.RISE_SHARE of the steepest), as in a DAC that lost
    bits."""
    segments = dco_measure.fine_lsb_hz(freq_by_fine)
    steepest = max(s for _, _, s in segments)
    inside = [s for c0, c1, s in segments if c0 <= code < c1] or [segments[-1][2]]
    if steepest > 0 and inside[0] >= dco_measure.RISE_SHARE * steepest:
        return inside[0]
    codes = sorted(freq_by_fine)
    mean = (freq_by_fine[codes[-1]] - freq_by_fine[codes[0]]) / (codes[-1] - codes[0])
    if not mean > 0:
        raise ValueError("fine sweep: the frequency does not rise from the first code to the last")
    return mean


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", os.getcwd()), "dco")
    os.makedirs(folder, exist_ok=True)
    vdd = blocks.header_vdd(header)
    temp = header_temp(header)
    others = [t for t in TEMP_ENDS if t != temp]
    headers = {temp: header}
    headers.update({t: header_at(header, folder, t) for t in others})
    pool = ThreadPoolExecutor(max_workers=WORKERS)

    # band search at mid fine, fcal's nearer-band rule
    band, seen, compared = search_band(
        lambda b, hint: run_dco(folder, header, netlist, b, FINE_MID, freq_hint=hint)[0], pool)
    print(f"band = {band}")
    for b in sorted(seen):
        print(f"f_band{b:02d}_fine{FINE_MID}_mhz = {seen[b] / 1e6:.2f}")

    # fine sweep, fast end and temperature ends
    hint = seen[band]
    codes = [c for c in FINE_CODES if c != FINE_MID]
    vr_probes = [f"meas tran vr{k} avg v(xdco.xc{k}.vr) from=tfirst to=tlast"
                 for k in range(N_CELLS)]
    jobs = [(header, band, c, "", hint, ()) for c in codes]
    jobs += [(header, TOP_BAND - 1, FINE_MID, "", seen[TOP_BAND], ())]
    jobs += [(headers[t], TOP_BAND, FINE_TOP, f"_top_t{t:g}c", seen[TOP_BAND], vr_probes)
             for t in sorted(headers)]
    jobs += [(headers[t], band, FINE_MID, f"_t{t:g}c", hint, ()) for t in others]
    jobs += [(headers[t], 0, REACH_LOW, f"_slow_t{t:g}c", seen[0], ()) for t in sorted(headers)]
    jobs += [(headers[t], TOP_BAND, REACH_HIGH, f"_fast_t{t:g}c", seen[TOP_BAND], ())
             for t in sorted(headers)]
    results = iter(pool.map(
        lambda j: run_dco(folder, j[0], netlist, j[1], j[2], j[3], j[4], j[5]), jobs))
    fine = {FINE_MID: seen[band]}
    fine.update({c: next(results)[0] for c in codes})
    f_band30 = next(results)[0]
    tops = {t: next(results) for t in sorted(headers)}
    mid_other = {t: next(results)[0] for t in others}
    reach_slow = {t: next(results)[0] for t in sorted(headers)}
    reach_fast = {t: next(results)[0] for t in sorted(headers)}

    for c in FINE_CODES:
        print(f"f_fine{c:03d}_mhz = {fine[c] / 1e6:.2f}")
    code = dco_measure.fine_code_at(fine)
    span = dco_measure.rising_span(fine, code)
    print(f"fine_code = {code:.1f}")
    print(f"fine_span_low = {span[0]}")
    print(f"fine_span_high = {span[1]}")
    print(f"fine_spare_pct = {dco_measure.fine_spare_pct(code, span=span):.2f}")
    lsb = [s for _, _, s in dco_measure.fine_lsb_hz(fine)]
    print(f"fine_lsb_mhz_min = {min(lsb) / 1e6:.4f}")
    print(f"fine_lsb_mhz_max = {max(lsb) / 1e6:.4f}")
    lsb_mean = (fine[FINE_TOP] - fine[0]) / FINE_TOP
    print(f"fine_lsb_mhz_mean = {lsb_mean / 1e6:.4f}")
    print(f"fine_lsb_pct = {100.0 * lsb_mean / dco_measure.F_TARGET:.4f}")
    print(f"fine_range_pct = {100.0 * (fine[FINE_TOP] / fine[0] - 1):.2f}")

    bands = dict(seen)
    bands[TOP_BAND - 1] = f_band30
    steps = [s for s in dco_measure.band_steps_pct(bands)
             if s[0] == TOP_BAND - 1 or band in s[:2]]
    for b0, b1, pct in steps:
        print(f"band_step_{b0:02d}_{b1:02d}_pct = {pct:.3f}")
    print(f"band_step_pct_max = {max(p for _, _, p in steps):.3f}")

    # the top of the range and the header's V_DS at each temperature
    for t in sorted(tops):
        f_top, top_log = tops[t]
        vr = [blocks._value(top_log, f"vr{k}") for k in range(N_CELLS)]
        tops[t] = (f_top, vdd - max(vr))
        print(f"f_band31_fine511_{t:g}c_mhz = {f_top / 1e6:.2f}")
        print(f"header_vds_{t:g}c_v = {vdd - max(vr):.4f}")
    print(f"f_band31_fine511_mhz = {min(f for f, _ in tops.values()) / 1e6:.2f}")
    print(f"header_vds_v = {min(v for _, v in tops.values()):.4f}")

    # the range the ring reaches over 0..85 C with the fine spare at both ends
    for t in sorted(headers):
        print(f"f_band00_fine{REACH_LOW:03d}_{t:g}c_mhz = {reach_slow[t] / 1e6:.2f}")
        print(f"f_band{TOP_BAND:02d}_fine{REACH_HIGH:03d}_{t:g}c_mhz = {reach_fast[t] / 1e6:.2f}")
    slow, fast = dco_measure.reach_hz(reach_slow, reach_fast)
    print(f"reach_slow_mhz = {slow / 1e6:.2f}")
    print(f"reach_fast_mhz = {fast / 1e6:.2f}")
    for m in OVERSAMPLING:
        low, high = dco_measure.reach_rates_gbps(slow, fast, m)
        print(f"reach_m{m}_gbps_min = {low:.3f}")
        print(f"reach_m{m}_gbps_max = {high:.3f}")
    margin = dco_measure.reach_margin_pct(slow, fast, F_10G3125)
    print(f"r10g3125_reach_margin_pct = {margin:.2f}")

    # fine spare at the other temperature ends
    step_pct = dco_measure.band_steps_pct({b: seen[b] for b in compared})[0][2]
    print(f"temp_band_step_pct = {step_pct:.3f}")
    expected = {}
    for t in others:
        scale = mid_other[t] / fine[FINE_MID]
        print(f"temp_drift_{t:g}c_pct = {100.0 * (scale - 1):.3f}")
        guess = dco_measure.fine_code_at(fine, dco_measure.F_TARGET / scale)
        expected[t] = (scale, min(FINE_TOP, max(0, int(round(guess)))))
    runs = [t for t in others if expected[t][1] != FINE_MID]

    def near_run(t):
        try:
            return run_dco(folder, headers[t], netlist, band, expected[t][1], f"_t{t:g}c",
                           mid_other[t])[0]
        except blocks.DeadRing as err:
            print(f"dco: {err}; the {t:g} C end placed from its mid-fine run", file=sys.stderr)
            return None

    measured = {t: f for t, f in zip(runs, pool.map(near_run, runs)) if f is not None}
    for t in others:
        if t not in measured:
            expected[t] = (expected[t][0], FINE_MID)
    spares = {}
    for t in others:
        scale, near_code = expected[t]
        f_near = measured.get(t, mid_other[t])
        slope = scale * local_lsb_hz(fine, near_code)
        code_other = near_code + (dco_measure.F_TARGET - f_near) / slope
        part = dco_measure.temp_spare(code, code_other, step_pct, lsb_mean, span=span)
        spares[t] = part["spare"]
        print(f"temp_code_{t:g}c = {code_other:.1f}")
        print(f"temp_drift_{t:g}c_codes = {part['drift']:.1f}")
        print(f"temp_code_{t:g}c_low = {part['low']:.1f}")
        print(f"temp_code_{t:g}c_high = {part['high']:.1f}")
        print(f"temp_spare_{t:g}c_low_pct = {part['spare_low']:.2f}")
        print(f"temp_spare_{t:g}c_high_pct = {part['spare_high']:.2f}")
    if not spares:
        raise ValueError(f"no other end of the temperature range from {temp:g} C")
    print(f"temp_placement_codes = {part['placement']:.1f}")
    print(f"temp_spare_pct = {min(spares.values()):.2f}")

    # pushing and phases at the 1.6 GHz code; skipped where the band cannot reach it, as no loop
    # could lock there
    stop = None
    if not FINE_CODES[0] <= code <= FINE_CODES[-1]:
        stop = f"1.6 GHz lies outside the fine codes of band {band}"
    elif span != (FINE_CODES[0], FINE_CODES[-1]):
        stop = f"the fine line rises only over codes {span[0]}..{span[1]} of band {band}"
    if stop:
        print(f"dco: {stop}: no pushing or phase runs", file=sys.stderr)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
        return 0
    near = int(round(code))
    print(f"fine = {near}")

    def job(j):
        kind, arg = j
        if kind == "ring":
            probe = "meas tran iring avg i(vring) from=tfirst to=tlast"
            log = run_dco(folder, header, netlist, band, near, "_power", hint, (probe,), True)[1]
            return dco_measure.ring_power_mw(vdd, blocks._value(log, "iring"))
        shifted = shifted_header(header, folder, arg)
        return run_dco(folder, shifted, netlist, band, near, "_up" if arg > 0 else "_down",
                       hint)[0]

    # the nominal phase run first, as the seeded runs start from its settled state
    first = pool.submit(dco_phases.run_phase_figures, folder, header, netlist, band, near, None,
                        SEEDS_SLOW, keep_state=True)
    jobs = [("push", -PUSH_MV * 1e-3), ("push", PUSH_MV * 1e-3), ("ring", None)]
    down, up, ring_mw = pool.map(job, jobs)
    nominal = first.result()
    state = nominal.pop("state")
    runs = [nominal] + list(pool.map(lambda s: dco_phases.run_phase_figures(
        folder, header, netlist, band, near, s, SEEDS_SLOW, state), SEEDS))
    print(f"pushing_pct_per_mv = "
          f"{dco_measure.pushing_pct_per_mv(down, up, dco_measure.F_TARGET, PUSH_MV):.4f}")

    print(f"ring_power_mw = {ring_mw:.4f}")

    # phases averaged over the settled periods
    nominal, seeded = runs[0], dict(zip(SEEDS, runs[1:]))
    print(f"phase_settle_ns = {dco_phases.PHASE_SETTLE * 1e9:g}")
    print(f"phase_settle_seeded_ns = {dco_phases.PHASE_SETTLE_WARM * 1e9:g}")
    print(f"phase_periods = {dco_phases.PHASE_PERIODS}")
    print(f"phase_freq_mhz = {1e-6 / nominal['period']:.2f}")
    print(f"phase_drift_ps = {max(r['drift'] for r in runs):.3f}")
    print(f"phase_error_nominal_ps = {max(abs(e) for e in nominal['errors']):.3f}")
    for s in SEEDS:
        print(f"phase_error_seed{s:02d}_ps = {max(abs(e) for e in seeded[s]['errors']):.3f}")
    seed, phase, worst = dco_measure.worst_phase_error({s: r["errors"] for s, r in seeded.items()})
    print(f"phase_error_seed = {seed}")
    print(f"phase_error_phase = {phase}")
    print(f"phase_error_ps = {worst:.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.NgspiceError, ValueError, KeyError) as err:
        print(f"dco bench failed: {err}", file=sys.stderr)
        sys.exit(1)

"""First-cut training at one corner: the CTLE code and the DCO band and fine code.

A stand-in for the logic's training on the model, so that the lane bench can set its codes before
it builds the whole transistor deck.

CTLE: every code c of 32 is scored by the pattern eye of its pulse response over the lane's PRBS7
bits (link model, through the front end's large-signal limit where it is given); the code with
the widest eye wins, a tie in width going to the eye with the most voltage margin (the taller
eye at the sampling window's worse edge, +-0.17 UI from its best phase), a tie in both to the
lower code.

DCO (Lewvane architecture, section 3; design review R6): f(band) at mid fine (128), found by a
search over the 32 bands (the two ends, then rounds of two runs side by side, each round cutting
the bracket to a third); of the two neighbouring bands whose mid-fine frequencies bracket
1.6 GHz, keep the one whose mid-fine frequency is nearer (that leaves the fine code nearest mid
range); then the same search of the fine code at that band (five to six rounds against the eight
of a binary search) for the largest code whose frequency stays at or below 1.6 GHz (the
frequency rises with the fine code: the loop's UP raises fine and raises the frequency, Lewvane
architecture, section 2) and the code above it. Of the two, the nearer to 1.6 GHz is returned.
The CTLE's AC run goes beside the DCO runs.

    python3 -m lewvane.firstcut --out DIR

runs it all at the environment's corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER) and
writes DIR/firstcut.json. It exits non-zero on any failed run.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lewvane import blocks, frontend_dc, linkmodel

F_TARGET = 1.6e9
N_BANDS = 1 << blocks.BAND_BITS
N_FINE = 1 << blocks.FINE_BITS
FINE_MID = N_FINE // 2
DCO_WORKERS = 2        # DCO transients side by side: with the CTLE's AC run, at most three ngspice
                       # runs a corner, nine for the lane's three corners at once on 8 cores


def pick_ctle_code(eye_by_code):
    """The code with the widest pattern eye; ties in width to the most voltage margin (the
    taller eye at the window's worse edge, design review L12), then to the lower code.
    eye_by_code: {code: {"width_ui": .., "edge_height_mv": ..}}."""
    if not eye_by_code:
        raise ValueError("no CTLE codes scored")
    for code, e in eye_by_code.items():
        if not (np.isfinite(e["width_ui"]) and np.isfinite(e["edge_height_mv"])):
            raise ValueError(f"CTLE code {code}: eye not finite")
    return max(sorted(eye_by_code),
               key=lambda c: (eye_by_code[c]["width_ui"], eye_by_code[c]["edge_height_mv"], -c))


def pick_band(freq_by_band, target=F_TARGET, n_bands=N_BANDS):
    """The band to use: of the two neighbouring bands whose mid-fine frequencies bracket the
    target, the one whose frequency is nearer. Raises on a missing band, a table that is not
    monotonic in band, or a target outside the bands' range."""
    missing = [b for b in range(n_bands) if b not in freq_by_band]
    if missing:
        raise ValueError(f"frequency table lacks bands {missing}")
    f = np.array([float(freq_by_band[b]) for b in range(n_bands)])
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequency table holds a non-finite or non-positive value")
    step = np.diff(f)
    if not (np.all(step < 0) or np.all(step > 0)):
        raise ValueError("frequency table is not monotonic in band")
    if not f.min() <= target <= f.max():
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the bands' range "
                         f"{f.min() / 1e9:.4f} .. {f.max() / 1e9:.4f} GHz at mid fine")
    for b in range(n_bands - 1):
        lo, hi = sorted((f[b], f[b + 1]))
        if lo <= target <= hi:
            return b if abs(f[b] - target) <= abs(f[b + 1] - target) else b + 1
    raise AssertionError("unreachable: a monotonic table brackets an in-range target")


def _points_inside(lo, hi, count):
    """Up to count codes spread evenly strictly between lo and hi."""
    n = min(count, hi - lo - 1)
    return sorted({lo + (hi - lo) * (k + 1) // (n + 1) for k in range(n)})


def _narrow(lo, hi, inside, below):
    """The bracket after one round: inside are the round's codes in rising order, below(code)
    tells whether a code lies on lo's side of the target; the bracket closes on the first code
    that does not."""
    for code in inside:
        if below(code):
            lo = code
        else:
            return lo, code
    return lo, hi


def search_band(freq_at, target=F_TARGET, n_bands=N_BANDS, per_round=1, mapper=map):
    """The band to use, found with few runs: the two end bands give the direction, then rounds of
    per_round runs spread inside the bracket narrow it to the neighbouring pair whose mid-fine
    frequencies bracket the target (per_round = 1 is a binary search); of the pair the nearer is
    kept (pick_band's rule, design review R6). freq_at(band) -> Hz at mid fine; mapper runs one
    round's calls (map, or a thread pool's map to run them side by side).
    Returns (band, {band: Hz measured}). Raises as pick_band does on a target outside the range
    or a table that is not monotonic where it was measured."""
    seen = {}

    def measure(bands):
        new = [b for b in bands if b not in seen]
        for b, f in zip(new, mapper(freq_at, new)):
            f = float(f)
            if not np.isfinite(f) or f <= 0:
                raise ValueError(f"band {b}: frequency {f} is not a positive number")
            seen[b] = f

    lo, hi = 0, n_bands - 1
    measure([lo, hi])
    rising = seen[hi] > seen[lo]
    if not min(seen[lo], seen[hi]) <= target <= max(seen[lo], seen[hi]):
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the bands' range "
                         f"{min(seen[lo], seen[hi]) / 1e9:.4f} .. "
                         f"{max(seen[lo], seen[hi]) / 1e9:.4f} GHz at mid fine")
    while hi - lo > 1:                        # invariant: the target lies between f(lo), f(hi)
        inside = _points_inside(lo, hi, per_round)
        measure(inside)
        lo, hi = _narrow(lo, hi, inside, lambda b: (seen[b] <= target) == rising)
    ordered = sorted(seen)
    steps = np.diff([seen[b] for b in ordered])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("band frequencies measured are not monotonic in band")
    return lo + pick_band({0: seen[lo], 1: seen[hi]}, target, 2), seen


def bisect_fine(freq_at, target=F_TARGET, nbits=blocks.FINE_BITS, per_round=1, mapper=map):
    """The fine code nearest the target: rounds of per_round runs spread inside the bracket
    (per_round = 1 is a binary search, MSB first) find the largest code whose frequency is at
    most the target and the code above it; the nearer of the two is returned. freq_at(fine) ->
    Hz; mapper as in search_band. Returns (fine, freq, trials) with trials [(fine, freq), ...]
    in the order run. Raises when the target lies outside the band's fine range."""
    n = 1 << nbits
    lo, hi = 0, n          # f(lo) <= target < f(hi); both ends unmeasured until a run moves them
    measured, trials = {}, []
    while hi - lo > 1:
        inside = _points_inside(lo, hi, per_round)
        for code, f in zip(inside, mapper(freq_at, inside)):
            measured[code] = float(f)
            trials.append((code, float(f)))
        lo, hi = _narrow(lo, hi, inside, lambda code: measured[code] <= target)
    if lo == 0 or lo == n - 1:
        raise ValueError(f"fine code saturated at {lo}: {target / 1e9:.4f} GHz is outside the "
                         "band's fine range")
    if abs(measured[hi] - target) < abs(measured[lo] - target):
        return hi, measured[hi], trials
    return lo, measured[lo], trials


def score_ctle(freqs, resp, bits, sdd21=None, limiters=None):
    """Pulse response and eyes per CTLE code: {code: eyes dict}, {code: (t, p)}. limiters:
    {resistor code: frontend_dc.Limiter} from the front end's DC sweep at the corner, applied
    after each code's linear sum; None scores the linear model."""
    eyes, pulses = {}, {}
    for code in sorted(resp):
        t, p = linkmodel.pulse_response(freqs, resp[code], sdd21)
        pulses[code] = (t, p)
        limit = None if limiters is None else frontend_dc.limiter_for(code, limiters)
        eyes[code] = linkmodel.eyes(p, bits, limiter=limit)
    return eyes, pulses


def run(out, header, netlist, root=blocks.ROOT, corner="", workers=DCO_WORKERS):
    """The whole first cut at one corner; runs its decks under out/; returns the result dict.
    The CTLE's AC run goes side by side with the DCO searches, whose rounds run `workers`
    transients at once (one ngspice thread each)."""
    bits = linkmodel.lane_bits()
    dco_dir = os.path.join(out, "dco")
    def front_end():
        freqs, resp = blocks.ctle_ac(os.path.join(out, "ctle_ac"), header, netlist, root)
        dc = frontend_dc.sweep(os.path.join(out, "frontend_dc"), header, netlist, root)
        return freqs, resp, frontend_dc.limiters(dc)

    with ThreadPoolExecutor(max_workers=1) as pool:
        ctle = pool.submit(front_end)
        with ThreadPoolExecutor(max_workers=workers) as dco_pool:
            band, f_band = search_band(
                lambda b: blocks.dco_freq(dco_dir, header, netlist, b, FINE_MID, root),
                per_round=workers, mapper=dco_pool.map)
            fine, f_fine, trials = bisect_fine(
                lambda fn: blocks.dco_freq(dco_dir, header, netlist, band, fn, root),
                per_round=workers, mapper=dco_pool.map)
        freqs, resp, limits = ctle.result()
    eyes, pulses = score_ctle(freqs, resp, bits, limiters=limits)
    code = pick_ctle_code(eyes)

    boost = {c: 20 * np.log10(abs(np.interp(6.4e9, freqs, np.abs(resp[c])))
                              / abs(resp[c][0])) for c in resp}
    return {
        "corner": corner,
        "ctle_code": code,
        "ctle_bits": dict(zip(blocks.CTLE_PINS, blocks.code_bits(code, 5))),
        "eye_height_mv": eyes[code]["height_mv"],
        "eye_width_ui": eyes[code]["width_ui"],
        "pd_eye_height_mv": eyes[code]["pd_height_mv"],
        "pd_eye_width_ui": eyes[code]["pd_width_ui"],
        "bits_in_eye": int(len(bits)),
        "eyes_by_code": {str(c): eyes[c] for c in sorted(eyes)},
        "front_end_boost_db_6g4": {str(c): float(boost[c]) for c in sorted(boost)},
        "limiter_full_scale_mv": {str(r): lim.full_scale * 1e3 for r, lim in limits.items()},
        "dco_band": band,
        "dco_fine": fine,
        "dco_freq_hz": f_fine,
        "dco_freq_by_band_mid_fine_hz": {str(b): f_band[b] for b in sorted(f_band)},
        "dco_fine_trials": [[c, f] for c, f in trials],
        "pulse_chosen_code": {"t_s": pulses[code][0].tolist(), "p_v": pulses[code][1].tolist()},
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description="first-cut CTLE code and DCO band/fine at the "
                                             "environment's corner")
    ap.add_argument("--out", required=True, help="folder for the decks and firstcut.json")
    args = ap.parse_args(argv)
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(var) or not os.path.exists(os.environ[var]):
            sys.exit(f"firstcut: ${var} is not set or names no file")
    os.makedirs(args.out, exist_ok=True)
    result = run(args.out, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                 corner=os.environ.get("SIGNOFF_CORNER", ""))
    path = os.path.join(args.out, "firstcut.json")
    with open(path, "w") as f:
        json.dump(result, f, indent=1)
    print(f"firstcut at {result['corner'] or 'the given corner'}: CTLE code {result['ctle_code']}, "
          f"model eye {result['eye_height_mv']:.1f} mV x {result['eye_width_ui']:.3f} UI "
          f"(peak distortion {result['pd_eye_height_mv']:.1f} mV x "
          f"{result['pd_eye_width_ui']:.3f} UI); DCO band {result['dco_band']} fine "
          f"{result['dco_fine']} at {result['dco_freq_hz'] / 1e6:.2f} MHz; written to {path}",
          file=sys.stderr)

if __name__ == "__main__":
    main()

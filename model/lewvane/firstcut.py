"""First-cut training at one corner: the CTLE code and the DCO band and fine code.

A stand-in for the logic's training on the model, so that the lane bench can set its codes before
it builds the whole transistor deck.

CTLE: every code c of 32 is scored by the pattern eye of its pulse response over the lane's PRBS7
bits (link model); the code with the widest eye wins, a tie in width going to the taller eye, a
tie in both to the lower code.

DCO (Lewvane architecture, section 3; design review R6): f(band) at mid fine (128), found by a
binary search over the 32 bands (the two ends, then about four more runs); of the two
neighbouring bands whose mid-fine frequencies bracket 1.6 GHz, keep the one whose mid-fine
frequency is nearer (that leaves the fine code nearest mid range); then a binary
search of the fine code at that band, 8 steps of one transient each, MSB first, keeping a bit when
the frequency stays at or below 1.6 GHz (the frequency rises with the fine code: the loop's UP
raises fine and raises the frequency, Lewvane architecture, section 2). Of the final code and the
one above it, the nearer to 1.6 GHz is returned (one more run).

    python3 -m lewvane.firstcut --out DIR

runs it all at the environment's corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER) and
writes DIR/firstcut.json. It exits non-zero on any failed run.
"""

import argparse
import json
import os
import sys

import numpy as np

from lewvane import blocks, linkmodel

F_TARGET = 1.6e9
N_BANDS = 1 << blocks.BAND_BITS
N_FINE = 1 << blocks.FINE_BITS
FINE_MID = N_FINE // 2


def pick_ctle_code(eye_by_code):
    """The code with the widest pattern eye; ties in width to the taller, then the lower code.
    eye_by_code: {code: {"width_ui": .., "height_mv": ..}}."""
    if not eye_by_code:
        raise ValueError("no CTLE codes scored")
    for code, e in eye_by_code.items():
        if not (np.isfinite(e["width_ui"]) and np.isfinite(e["height_mv"])):
            raise ValueError(f"CTLE code {code}: eye not finite")
    return max(sorted(eye_by_code),
               key=lambda c: (eye_by_code[c]["width_ui"], eye_by_code[c]["height_mv"], -c))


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


def search_band(freq_at, target=F_TARGET, n_bands=N_BANDS):
    """The band to use, found with few runs: the two end bands give the direction, a binary
    search finds the neighbouring pair whose mid-fine frequencies bracket the target, and of
    the pair the nearer is kept (pick_band's rule, design review R6). freq_at(band) -> Hz at
    mid fine. Returns (band, {band: Hz measured}). Raises as pick_band does on a target
    outside the range or a table that is not monotonic where it was measured."""
    seen = {}

    def f(b):
        if b not in seen:
            seen[b] = float(freq_at(b))
            if not np.isfinite(seen[b]) or seen[b] <= 0:
                raise ValueError(f"band {b}: frequency {seen[b]} is not a positive number")
        return seen[b]

    lo, hi = 0, n_bands - 1
    rising = f(hi) > f(lo)
    if not min(f(lo), f(hi)) <= target <= max(f(lo), f(hi)):
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the bands' range "
                         f"{min(f(lo), f(hi)) / 1e9:.4f} .. {max(f(lo), f(hi)) / 1e9:.4f} GHz "
                         "at mid fine")
    while hi - lo > 1:                        # invariant: the target lies between f(lo), f(hi)
        mid = (lo + hi) // 2
        if (f(mid) <= target) == rising:
            lo = mid
        else:
            hi = mid
    pair = {0: f(lo), 1: f(hi)}
    ordered = [b for b in sorted(seen)]
    steps = np.diff([seen[b] for b in ordered])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("band frequencies measured are not monotonic in band")
    return lo + pick_band(pair, target, 2), seen


def bisect_fine(freq_at, target=F_TARGET, nbits=blocks.FINE_BITS):
    """Binary search of the fine code, MSB first, for the largest code whose frequency is at most
    the target; then the nearer of it and the code above. freq_at(fine) -> Hz.
    Returns (fine, freq, trials) with trials [(fine, freq), ...] in the order run. Raises when
    the target lies outside the band's fine range."""
    code, trials = 0, []
    for bit in reversed(range(nbits)):
        trial = code | (1 << bit)
        f = freq_at(trial)
        trials.append((trial, f))
        if f <= target:
            code = trial
    if code == 0 or code == (1 << nbits) - 1:
        raise ValueError(f"fine code saturated at {code}: {target / 1e9:.4f} GHz is outside the "
                         "band's fine range")
    measured = dict(trials)
    f_up = freq_at(code + 1)
    trials.append((code + 1, f_up))
    if abs(f_up - target) < abs(measured[code] - target):
        return code + 1, f_up, trials
    return code, measured[code], trials


def score_ctle(freqs, resp, bits, sdd21=None):
    """Pulse response and eyes per CTLE code: {code: eyes dict}, {code: (t, p)}."""
    eyes, pulses = {}, {}
    for code in sorted(resp):
        t, p = linkmodel.pulse_response(freqs, resp[code], sdd21)
        pulses[code] = (t, p)
        eyes[code] = linkmodel.eyes(p, bits)
    return eyes, pulses


def run(out, header, netlist, root=blocks.ROOT, corner=""):
    """The whole first cut at one corner; runs its decks under out/; returns the result dict."""
    bits = linkmodel.lane_bits()
    freqs, resp = blocks.ctle_ac(os.path.join(out, "ctle_ac"), header, netlist, root)
    eyes, pulses = score_ctle(freqs, resp, bits)
    code = pick_ctle_code(eyes)

    dco_dir = os.path.join(out, "dco")
    band, f_band = search_band(
        lambda b: blocks.dco_freq(dco_dir, header, netlist, b, FINE_MID, root))
    fine, f_fine, trials = bisect_fine(
        lambda fn: blocks.dco_freq(dco_dir, header, netlist, band, fn, root))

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

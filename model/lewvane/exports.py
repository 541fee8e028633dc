"""The model's exports for the logic's harness: one plain-text file a corner.

The harness (tb/logic_harness.cpp) closes the logic's loops around these figures: the DCO's
frequency per band and fine code, the pulse response at the sampler inputs per CTLE code, the
samplers' offsets and the spacing of the sixteen phases. The file is a list of records, one a
line, a keyword first, numbers after it; lines that begin with '#' are comments:

    lewvane-export 1                 first line, the format and its version
    corner NAME
    samples_per_ui 32
    dco_band BAND HZ                 32 records, the ring at mid fine (128), bands 0..31
    dco_fit_band BAND                the band whose fine codes were run
    dco_fine CODE HZ                 5 records, fine codes near 1.6 GHz at the fit band
    sampler_offset_mv V0 .. V15      input offset of the sampler on phase p (mV, differential):
                                     lw_sampler with seeded threshold mismatch, seed p + 1
    phase_spacing_ps S0 .. S15       time from phase p to phase p + 1 (p = 15: to the next period's
                                     phase 0), at 1.6 GHz; they add up to one period: the
                                     converter outputs of the nominal ring in the centre fit run
    pulse CODE T0_PS V0 .. V1023     32 records, CTLE codes 0..31: the pulse response (mV) to one
                                     bit of +-1, on a 1/32 UI grid, first sample at T0_PS after
                                     the bit's start at the driver
    end

The DCO between its runs (Lewvane architecture, section 3: 32 bands at mid fine and a five-code
fit near 1.6 GHz) is

    f(band, fine) = f_band(band) * (a + s * fine) / (a + s * 128)

with a and s the least-squares line through the five fine runs: every band takes the fit band's
relative slope. dco_freq() is that rule; the harness holds the same rule in C++.

    python3 model/lewvane/exports.py --out tests/cases/logic_tt.txt

runs the block runs at the environment's corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_CORNER: run it as a command bench under signoff) and writes the export. The block runs
are kept in the folder of --runs (default build/exports), their results in runs.json there.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lewvane import blocks, channel, linkmodel  # noqa: E402

sys.path.insert(0, os.path.join(blocks.ROOT, "benches"))
import sampler_mc  # noqa: E402

FORMAT = "lewvane-export 1"
N_BANDS = 32
N_FINE = 256
FINE_MID = 128
N_CODES = 32
N_PHASES = 16
SAMPLES_PER_UI = linkmodel.SAMPLES_PER_UI
PULSE_PRE_UI = 4
PULSE_POST_UI = 28
PULSE_SAMPLES = (PULSE_PRE_UI + PULSE_POST_UI) * SAMPLES_PER_UI
N_FIT = 5
FIT_STEP = 8                    # fine LSB between the fit's codes
F_TARGET = 1.6e9
T_DCO_PS = 625.0
OFFSET_SEEDS = tuple(range(1, N_PHASES + 1))    # the sampler on phase p: seed p + 1
OFFSET_FLOOR = 2e-3             # V: identical sampler copies in one transient read up to +-2 mV
                                # apart at ff (+-0.3 mV at tt), whatever the step or tolerance,
                                # so the method's checks allow that much more there


class ExportError(ValueError):
    """An export file or record that is missing, garbled or out of range."""


def dco_fit(codes, freqs):
    """(a, s): the least-squares line f = a + s * fine through the fit runs."""
    codes = np.asarray(codes, float)
    freqs = np.asarray(freqs, float)
    if codes.size < 2 or codes.size != freqs.size or np.ptp(codes) == 0:
        raise ExportError("the DCO fit needs two or more distinct fine codes")
    s, a = np.polyfit(codes, freqs, 1)
    return float(a), float(s)


def dco_freq(exp, band, fine):
    """The DCO frequency (Hz) at a band and fine code by the export's rule."""
    a, s = dco_fit(exp["fit_codes"], exp["fit_hz"])
    return exp["band_hz"][band] * (a + s * fine) / (a + s * FINE_MID)


def _numbers(words, count, what, lineno):
    if len(words) != count:
        raise ExportError(f"line {lineno}: {what} needs {count} numbers, has {len(words)}")
    try:
        values = [float(w) for w in words]
    except ValueError:
        raise ExportError(f"line {lineno}: {what} holds a word that is not a number") from None
    if not all(math.isfinite(v) for v in values):
        raise ExportError(f"line {lineno}: {what} holds a value that is not finite")
    return values


def _index(word, top, what, lineno):
    try:
        k = int(word)
    except ValueError:
        raise ExportError(f"line {lineno}: {what} index {word!r} is not an integer") from None
    if not 0 <= k < top:
        raise ExportError(f"line {lineno}: {what} index {k} outside 0..{top - 1}")
    return k


def check(exp):
    """Raises ExportError on an export that the harness could not use."""
    bands = np.asarray(exp["band_hz"], float)
    if bands.size != N_BANDS or np.any(bands <= 0):
        raise ExportError(f"dco_band: {N_BANDS} positive frequencies needed")
    step = np.diff(bands)
    if not (np.all(step < 0) or np.all(step > 0)):
        raise ExportError("dco_band: frequencies not monotonic in band")
    if not 0 <= exp["fit_band"] < N_BANDS:
        raise ExportError("dco_fit_band outside 0..31")
    if len(exp["fit_codes"]) != N_FIT or len(set(exp["fit_codes"])) != N_FIT:
        raise ExportError(f"dco_fine: {N_FIT} distinct codes needed")
    if any(not 0 <= c < N_FINE for c in exp["fit_codes"]):
        raise ExportError("dco_fine: code outside 0..255")
    if dco_fit(exp["fit_codes"], exp["fit_hz"])[1] <= 0:
        raise ExportError("dco_fine: frequency does not rise with the fine code")
    if len(exp["offset_mv"]) != N_PHASES:
        raise ExportError(f"sampler_offset_mv: {N_PHASES} values needed")
    spacing = np.asarray(exp["spacing_ps"], float)
    if spacing.size != N_PHASES or np.any(spacing <= 0):
        raise ExportError(f"phase_spacing_ps: {N_PHASES} positive values needed")
    if abs(spacing.sum() - T_DCO_PS) > 0.01 * T_DCO_PS:
        raise ExportError(f"phase_spacing_ps: adds up to {spacing.sum():.2f} ps, not one period")
    if sorted(exp["pulses"]) != list(range(N_CODES)):
        raise ExportError(f"pulse: codes 0..{N_CODES - 1} needed, each once")
    for code, (t0, p) in exp["pulses"].items():
        if len(p) != PULSE_SAMPLES:
            raise ExportError(f"pulse {code}: {PULSE_SAMPLES} samples needed")


def write(path, exp, notes=()):
    """Writes an export dict (corner, band_hz, fit_band, fit_codes, fit_hz, offset_mv,
    spacing_ps, pulses {code: (t0_ps, [mV, ..])}) to path, with comment lines notes."""
    check(exp)
    lines = [FORMAT] + [f"# {n}" for n in notes]
    lines += [f"corner {exp['corner']}", f"samples_per_ui {SAMPLES_PER_UI}"]
    lines += [f"dco_band {b} {f:.6e}" for b, f in enumerate(exp["band_hz"])]
    lines.append(f"dco_fit_band {exp['fit_band']}")
    lines += [f"dco_fine {c} {f:.6e}" for c, f in zip(exp["fit_codes"], exp["fit_hz"])]
    lines.append("sampler_offset_mv " + " ".join(f"{v:.4f}" for v in exp["offset_mv"]))
    lines.append("phase_spacing_ps " + " ".join(f"{v:.4f}" for v in exp["spacing_ps"]))
    for code in range(N_CODES):
        t0, p = exp["pulses"][code]
        lines.append(f"pulse {code} {t0:.4f} " + " ".join(f"{v:.5g}" for v in p))
    lines.append("end")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read(path):
    """Reads an export file into the dict that write() takes; raises ExportError on a missing
    file, an unknown or repeated record, a count or number out of place, or no end line."""
    if not os.path.exists(path):
        raise ExportError(f"export {path} missing")
    with open(path) as f:
        text = f.read().splitlines()
    if not text or text[0].strip() != FORMAT:
        raise ExportError(f"{path}: first line is not '{FORMAT}'")
    exp = {"band_hz": [None] * N_BANDS, "fit_codes": [], "fit_hz": [], "pulses": {}}
    ended = False
    single = set()
    for lineno, line in enumerate(text[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise ExportError(f"line {lineno}: a record after the end line")
        key, rest = words[0], words[1:]
        if key in ("corner", "samples_per_ui", "dco_fit_band", "sampler_offset_mv",
                   "phase_spacing_ps"):
            if key in single:
                raise ExportError(f"line {lineno}: {key} repeated")
            single.add(key)
        if key == "corner" and len(rest) == 1:
            exp["corner"] = rest[0]
        elif key == "samples_per_ui":
            if _numbers(rest, 1, key, lineno)[0] != SAMPLES_PER_UI:
                raise ExportError(f"line {lineno}: samples_per_ui must be {SAMPLES_PER_UI}")
        elif key == "dco_band" and len(rest) == 2:
            b = _index(rest[0], N_BANDS, key, lineno)
            if exp["band_hz"][b] is not None:
                raise ExportError(f"line {lineno}: band {b} given twice")
            exp["band_hz"][b] = _numbers(rest[1:], 1, key, lineno)[0]
        elif key == "dco_fit_band" and len(rest) == 1:
            exp["fit_band"] = _index(rest[0], N_BANDS, key, lineno)
        elif key == "dco_fine" and len(rest) == 2:
            exp["fit_codes"].append(_index(rest[0], N_FINE, key, lineno))
            exp["fit_hz"].append(_numbers(rest[1:], 1, key, lineno)[0])
        elif key == "sampler_offset_mv":
            exp["offset_mv"] = _numbers(rest, N_PHASES, key, lineno)
        elif key == "phase_spacing_ps":
            exp["spacing_ps"] = _numbers(rest, N_PHASES, key, lineno)
        elif key == "pulse" and len(rest) >= 2:
            code = _index(rest[0], N_CODES, key, lineno)
            if code in exp["pulses"]:
                raise ExportError(f"line {lineno}: pulse {code} given twice")
            values = _numbers(rest[1:], PULSE_SAMPLES + 1, key, lineno)
            exp["pulses"][code] = (values[0], values[1:])
        elif key == "end" and not rest:
            ended = True
        else:
            raise ExportError(f"line {lineno}: unknown or malformed record {key!r}")
    if not ended:
        raise ExportError(f"{path}: no end line (file cut short)")
    for need in ("corner", "fit_band", "offset_mv", "spacing_ps"):
        if need not in exp:
            raise ExportError(f"{path}: record for {need} missing")
    if None in exp["band_hz"]:
        raise ExportError(f"{path}: dco_band missing for band {exp['band_hz'].index(None)}")
    check(exp)
    return exp


def pulse_window(t, p):
    """The pulse cut to PULSE_PRE_UI before its peak and PULSE_POST_UI after it, in mV, with the
    time of its first sample in ps."""
    t = np.asarray(t, float)
    p = np.asarray(p, float)
    peak = int(np.argmax(p))
    first = peak - PULSE_PRE_UI * SAMPLES_PER_UI
    if first < 0 or first + PULSE_SAMPLES > p.size:
        raise ExportError("the pulse response is too short for the export's window")
    return t[first] * 1e12, 1e3 * p[first:first + PULSE_SAMPLES]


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


def fit_codes_near(f_lo, f_hi, code_lo, code_hi, target=F_TARGET):
    """Five fine codes FIT_STEP apart around the code that the line through two runs puts at the
    target, kept inside 0..255."""
    slope = (f_hi - f_lo) / (code_hi - code_lo)
    centre = int(round(code_lo + (target - f_lo) / slope)) if slope > 0 else FINE_MID
    half = (N_FIT // 2) * FIT_STEP
    centre = min(max(centre, half), N_FINE - 1 - half)
    return [centre + (k - N_FIT // 2) * FIT_STEP for k in range(N_FIT)]


def band_estimate(f_first, f_last, band, top=N_BANDS - 1):
    """The frequency expected at a band from the two end bands': the band capacitance is linear
    in the code, so 1/f is linear in the band."""
    return 1.0 / (1.0 / f_first + (1.0 / f_last - 1.0 / f_first) * band / top)


def block_runs(folder, header, netlist, pool):
    """The block runs the export needs at one corner: the front end's AC response over the 32
    codes, the DCO at mid fine in every band, five fine codes near 1.6 GHz at the nearer band
    (the centre one also timing the sixteen phases), and the sixteen seeded samplers' offsets
    (the sampler_mc bench's bisection). The DCO runs after the two end bands stop two periods
    past the start-up at 80 % of the frequency expected. pool: the executor that runs them (its
    workers are the ngspice runs at once)."""
    dco_dir = os.path.join(folder, "dco")
    offsets = pool.submit(sampler_mc.measure_offsets, os.path.join(folder, "sampler_offsets"),
                          os.path.abspath(header), os.path.abspath(netlist),
                          blocks.header_vdd(header), OFFSET_SEEDS, OFFSET_FLOOR)
    ctle = pool.submit(blocks.ctle_ac, os.path.join(folder, "ctle_ac"), header, netlist)
    top = N_BANDS - 1
    outer = list(pool.map(lambda b: blocks.dco_freq(dco_dir, header, netlist, b, FINE_MID),
                          (0, top)))
    inner = list(pool.map(
        lambda b: blocks.dco_freq(dco_dir, header, netlist, b, FINE_MID,
                                  freq_hint=band_estimate(outer[0], outer[1], b)),
        range(1, top)))
    bands = [outer[0]] + inner + [outer[1]]
    band = pick_band(dict(enumerate(bands)))
    near = bands[band]
    ends = list(pool.map(
        lambda c: blocks.dco_freq(dco_dir, header, netlist, band, c, freq_hint=near), (64, 192)))
    codes = fit_codes_near(ends[0], ends[1], 64, 192)
    centre = codes[N_FIT // 2]
    fit = list(pool.map(
        lambda c: (blocks.dco_phases(dco_dir, header, netlist, band, c) if c == centre
                   else (blocks.dco_freq(dco_dir, header, netlist, band, c, freq_hint=near),
                         None)), codes))
    freqs, resp = ctle.result()
    offset_mv, nominal_mv, check_mv, resolution_mv = offsets.result()
    return {"band_hz": bands, "fit_band": band, "fit_codes": codes,
            "fit_hz": [f for f, _ in fit], "spacing_ps": fit[N_FIT // 2][1],
            "spacing_code": centre, "offset_mv": offset_mv,
            "offset_nominal_mv": nominal_mv, "offset_check_mv": check_mv,
            "offset_floor_mv": 1e3 * OFFSET_FLOOR,
            "offset_resolution_mv": resolution_mv,
            "ac_freqs": np.asarray(freqs).tolist(),
            "ac_resp": {str(c): [np.real(resp[c]).tolist(), np.imag(resp[c]).tolist()]
                        for c in resp}}


def front_end(runs):
    """The front end's AC response from the block runs: (freqs, {code: complex H})."""
    freqs = np.asarray(runs["ac_freqs"], float)
    resp = {}
    for code in range(N_CODES):
        re_h, im_h = runs["ac_resp"][str(code)]
        resp[code] = np.asarray(re_h) + 1j * np.asarray(im_h)
    return freqs, resp


def export_from_runs(runs, corner):
    """The export dict from the block runs' results: pulses through the model's channel and
    front end per code, the seeded samplers' offsets and the nominal ring's phase spacing."""
    freqs, resp = front_end(runs)
    pulses = {}
    for code in range(N_CODES):
        t, p = linkmodel.pulse_response(freqs, resp[code], channel.sdd21)
        pulses[code] = pulse_window(t, p)
    return {"corner": corner, "band_hz": list(runs["band_hz"]), "fit_band": runs["fit_band"],
            "fit_codes": list(runs["fit_codes"]), "fit_hz": list(runs["fit_hz"]),
            "offset_mv": list(runs["offset_mv"]), "spacing_ps": list(runs["spacing_ps"]),
            "pulses": pulses}


def notes(runs):
    """The export's comment lines on where its figures come from."""
    return [
        "DCO: lw_dco with the lane's loads (transistors, schematic); pulses: the model's channel",
        "and the front end's AC run per CTLE code (transistors) through linkmodel.pulse_response.",
        f"Sampler offsets: lw_sampler with delvtrand at 10 mV/sqrt(nfin), seeds "
        f"{OFFSET_SEEDS[0]}..{OFFSET_SEEDS[-1]} on phases 0..15,",
        f"bisection to {runs['offset_resolution_mv']:.3f} mV (benches/sampler_mc.py), the nominal "
        f"copy at {runs['offset_nominal_mv']:.3f} mV.",
        f"Phase spacing: the nominal ring (no mismatch) at band {runs['fit_band']} fine "
        f"{runs['spacing_code']}, converter outputs ck0..ck15,",
        "scaled to 1.6 GHz (transistors, schematic)."]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model's export for the logic's harness")
    ap.add_argument("--out", required=True, help="the export file to write")
    ap.add_argument("--runs", default=os.path.join("build", "exports"),
                    help="folder for the block runs and their results (runs.json)")
    ap.add_argument("--reuse", action="store_true",
                    help="take the block runs from runs.json in --runs instead of running them")
    args = ap.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    saved = os.path.join(args.runs, "runs.json")
    if args.reuse:
        with open(saved) as f:
            runs = json.load(f)
    else:
        for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(var) or not os.path.exists(os.environ[var]):
                sys.exit(f"exports: ${var} is not set or names no file")
        os.makedirs(args.runs, exist_ok=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = block_runs(args.runs, os.environ["SIGNOFF_HEADER"],
                              os.environ["SIGNOFF_NETLIST"], pool)
        runs["corner"] = corner
        with open(saved, "w") as f:
            json.dump(runs, f)
    exp = export_from_runs(runs, runs.get("corner", corner))
    write(args.out, exp, notes=[
        "Generated file, do not edit: python3 model/lewvane/exports.py --out " + args.out,
        f"in the environment of a signoff command bench at {exp['corner']} ($SIGNOFF_HEADER,",
        "$SIGNOFF_NETLIST, $SIGNOFF_CORNER); --reuse rewrites it from the saved block runs."]
        + notes(runs))
    print(f"exports: corner {exp['corner']}, fit band {exp['fit_band']}, written to {args.out}",
          file=sys.stderr)


if __name__ == "__main__":
    main()

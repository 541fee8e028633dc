"""The model's exports for the logic's harness: one plain-text file a corner."""

import argparse
import functools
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
N_FINE = 512
FINE_MID = 256
N_CODES = 32
N_PHASES = 16
SAMPLES_PER_UI = linkmodel.SAMPLES_PER_UI
PULSE_PRE_UI = 4
PULSE_POST_UI = 28
PULSE_SAMPLES = (PULSE_PRE_UI + PULSE_POST_UI) * SAMPLES_PER_UI
N_FIT = 5
FIT_STEP = 8                    # fine LSB between the fit's codes
FINE_LSB_REL = 0.2154 / 511     # a fine LSB over f, to place the fit's codes: the ring's span
                                # of fine 0 to 511 at mid fine
FINE_RISE_MIN = 0.01            # of FINE_LSB_REL a code: a flatter line is flat within the
                                # timing's resolution
LINE_OFF_MAX = 4.0             # LSB: the fit line at mid fine against the band's run there
BAND_RUNS = (0, 8, 16, 24, 31)  # bands run at mid fine; the table's other bands from a cubic
F_TARGET = 1.6e9
T_DCO_PS = 625.0
OFFSET_SEEDS = tuple(range(1, N_PHASES + 1))    # the sampler on phase p: seed p + 1
OFFSET_FLOOR = 2e-3             # V: identical sampler copies in one transient read up to +-2 mV
                                # apart at ff, whatever the step or tolerance, so the method's
                                # checks allow that much more there


class ExportError(ValueError):
    """An export file or record that is missing, garbled or out of range."""


class FineNotRising(ExportError):
    """The ring's frequency does not rise with the fine code at the fit band."""


class OutsideBands(ExportError):
    """The target frequency lies outside the bands' range at mid fine."""


class FineLineOff(ExportError):
    """The fine line through the fit codes misses the band's own run at mid fine."""


def dco_fit(codes, freqs):
    """(a, s): the least-squares line f = a + s * fine through the fit runs."""
    codes = np.asarray(codes, float)
    freqs = np.asarray(freqs, float)
    if codes.size < 2 or codes.size != freqs.size or np.ptp(codes) == 0:
        raise ExportError("the DCO fit needs two or more distinct fine codes")
    s, a = np.polyfit(codes, freqs, 1)
    return float(a), float(s)


def dco_freq(exp, band, fine):
    """The DCO frequency (Hz) at a band and fine code by the export's rule, which the harness
    holds in C++ too:

        f(band, fine) = f_band(band) * (a + s * fine) / (a + s * 256)

    with a and s the least-squares line through the fit runs (dco_fit): every band takes the
    fit band's relative slope, and the fit band's own f_band is the line at mid fine."""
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
        raise ExportError(f"dco_fine: code outside 0..{N_FINE - 1}")
    if dco_fit(exp["fit_codes"], exp["fit_hz"])[1] <= 0:
        raise FineNotRising("dco_fine: frequency does not rise with the fine code")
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
    spacing_ps, pulses {code: (t0_ps, [mV, ..])}) to path, with comment lines notes.

    One record a line, a keyword first and numbers after it; '#' lines are comments:

        lewvane-export 1                the format and its version, first
        corner NAME
        samples_per_ui 32
        dco_band BAND HZ                32 records, the ring at mid fine (256)
        dco_fit_band BAND               the band whose fine codes were run
        dco_fine CODE HZ                5 records, fine codes near 1.6 GHz at the fit band
        sampler_offset_mv V0 .. V15     input offset of the sampler on phase p (mV)
        phase_spacing_ps S0 .. S15      phase p to phase p + 1 (p = 15: to the next period's
                                        phase 0), at 1.6 GHz, adding up to one period
        pulse CODE T0_PS V0 .. V1023    32 records, CTLE codes 0..31: the pulse response (mV)
                                        to one bit of +-1 on a 1/32 UI grid, the first sample
                                        T0_PS after the bit's start at the driver
        end
    """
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
    b, _ = bracket(f, target)
    return b if abs(f[b] - target) <= abs(f[b + 1] - target) else b + 1


def fit_codes_for(f_band, target=F_TARGET):
    """Five fine codes FIT_STEP apart around the code that a fine LSB of FINE_LSB_REL puts at
    the target from the band's frequency at mid fine, kept inside 0..511."""
    centre = int(round(FINE_MID + (target / f_band - 1) / FINE_LSB_REL))
    half = (N_FIT // 2) * FIT_STEP
    centre = min(max(centre, half), N_FINE - 1 - half)
    return [centre + (k - N_FIT // 2) * FIT_STEP for k in range(N_FIT)]


def band_estimate(f_first, f_last, band, top=N_BANDS - 1):
    """The frequency expected at a band from the two end bands': 1/f straight in the band."""
    return 1.0 / (1.0 / f_first + (1.0 / f_last - 1.0 / f_first) * band / top)


def band_table(measured, n_bands=N_BANDS):
    """The frequency at mid fine of every band: the measured ones ({band: Hz}, four or more)
    as run, the others from the least-squares cubic in 1/f through them."""
    if len(measured) < 4:
        raise ValueError(f"a cubic needs four or more bands, {len(measured)} given")
    bands = np.array(sorted(measured), float)
    freqs = np.array([measured[b] for b in sorted(measured)], float)
    if np.any(bands < 0) or np.any(bands >= n_bands) or not np.all(np.isfinite(freqs)) \
            or np.any(freqs <= 0):
        raise ValueError("band table: a band outside the range or a frequency not positive")
    cubic = np.polynomial.Polynomial.fit(bands, 1.0 / freqs, 3)
    return [float(measured[b]) if b in measured else float(1.0 / cubic(b))
            for b in range(n_bands)]


def bracket(table, target=F_TARGET):
    """The two neighbouring bands (b, b + 1) whose frequencies in table bracket the target;
    raises OutsideBands when none do."""
    for b in range(len(table) - 1):
        lo, hi = sorted((table[b], table[b + 1]))
        if lo <= target <= hi:
            return b, b + 1
    raise OutsideBands(f"{target / 1e9:.4f} GHz lies outside the bands' range "
                       f"{min(table) / 1e9:.4f} .. {max(table) / 1e9:.4f} GHz at mid fine")


def fit_line(codes, freqs, target=F_TARGET):
    """The fine line through the stepped run: (a, s, worst residual in LSB, the code for the
    target). Raises FineNotRising when the frequency rises less than FINE_RISE_MIN a code."""
    a, s = dco_fit(codes, freqs)
    if not s > FINE_RISE_MIN * FINE_LSB_REL * (a + s * FINE_MID):
        raise FineNotRising(f"the ring's frequency does not rise with the fine code: "
                            f"{s / 1e3:.3f} kHz a code over codes {list(codes)}")
    residual = np.asarray(freqs, float) - (a + s * np.asarray(codes, float))
    return a, s, float(np.max(np.abs(residual)) / s), (target - a) / s


def line_meets_band(a, s, band_hz, band):
    """Raises FineLineOff when the fine line a + s * fine lies more than LINE_OFF_MAX LSB from
    the band's own run at mid fine: the fine codes between them do not follow one line, so the
    table that the training reads would not hold the ring."""
    off = (a + s * FINE_MID - band_hz) / s
    if not abs(off) <= LINE_OFF_MAX:
        raise FineLineOff(f"the fine line at band {band} lies {off:+.1f} LSB from the band's run "
                          f"at mid fine ({band_hz / 1e6:.2f} MHz)")
    return off


def block_runs(folder, header, netlist, pool):
    """The block runs the export needs at one corner: the front end's AC response over the 32
    codes, the DCO's band table and fine line, and the sixteen seeded samplers' offsets (the
    sampler_mc bench's bisection). pool: the executor that runs them (its workers are the
    ngspice runs at once).

    The band table runs BAND_RUNS at mid fine, then the two bands that bracket 1.6 GHz in the
    cubic through them (blocks.ring_run, one window after BAND_SETTLE), until two neighbouring
    bands that were run bracket it; the rest of the table comes from the cubic (band_table).
    At the nearer band (pick_band) the five fit codes are stepped in one run, each timed two
    periods after its step, with the sixteen phases at the centre code; the fit band's entry in
    the table is the fit line at mid fine, so the export's rule gives the fit band the line
    itself. Raises blocks.DeadRing when the ring does not oscillate in a run, OutsideBands when
    no two bands bracket 1.6 GHz, FineNotRising when the fine line does not rise and FineLineOff
    when it misses the band's own run at mid fine."""
    dco_dir = os.path.join(folder, "dco")
    offsets = pool.submit(sampler_mc.measure_offsets, os.path.join(folder, "sampler_offsets"),
                          os.path.abspath(header), os.path.abspath(netlist),
                          blocks.header_vdd(header), OFFSET_SEEDS, OFFSET_FLOOR)
    ctle = pool.submit(blocks.ctle_ac, os.path.join(folder, "ctle_ac"), header, netlist)

    def band_run(band, hint):
        freqs, _ = blocks.ring_run(dco_dir, f"band{band:02d}", header, netlist, band,
                                   [FINE_MID], hint, settle=blocks.BAND_SETTLE)
        return freqs[0]

    top = N_BANDS - 1
    measured = dict(zip((0, top), pool.map(band_run, (0, top),
                                           [1 / blocks.RING_PERIOD_MAX] * 2)))
    inner = [b for b in BAND_RUNS if b not in measured]
    hints = [band_estimate(measured[0], measured[top], b) for b in inner]
    measured.update(zip(inner, pool.map(band_run, inner, hints)))
    while True:
        table = band_table(measured)
        pair = bracket(table)
        new = [b for b in pair if b not in measured]
        if not new:
            break
        measured.update(zip(new, pool.map(band_run, new, [table[b] for b in new])))
    band = pick_band(dict(enumerate(table)))

    codes = fit_codes_for(table[band])
    centre = codes[N_FIT // 2]
    fit_hz, spacing = blocks.ring_run(dco_dir, f"fine_b{band:02d}", header, netlist, band, codes,
                                      table[band], phase_code=centre)
    a, s, residual, target_code = fit_line(codes, fit_hz)
    line_off = line_meets_band(a, s, measured[band], band)
    table[band] = a + s * FINE_MID
    freqs, resp = ctle.result()
    offset_mv, nominal_mv, check_mv, resolution_mv = offsets.result()
    return {"band_hz": table, "band_runs": {str(b): f for b, f in sorted(measured.items())},
            "fit_band": band, "fit_codes": codes, "fit_hz": fit_hz,
            "fit_residual_lsb": residual, "fit_target_code": target_code,
            "fit_line_off_lsb": line_off,
            "spacing_ps": spacing, "spacing_code": centre, "offset_mv": offset_mv,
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


def export_from_runs(runs, corner, loss_db=channel.LOSS_DB):
    """The export dict from the block runs' results: pulses through the model's channel and
    front end per code, the seeded samplers' offsets and the nominal ring's phase spacing.
    loss_db: the channel line's loss at 6.4 GHz (channel.sdd21)."""
    freqs, resp = front_end(runs)
    sdd21 = functools.partial(channel.sdd21, loss_db=loss_db)
    pulses = {}
    for code in range(N_CODES):
        t, p = linkmodel.pulse_response(freqs, resp[code], sdd21)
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
        f"DCO bands run at mid fine: {', '.join(runs['band_runs'])}, the others from a cubic "
        f"in 1/f; band {runs['fit_band']} from its fine line",
        f"(fine codes stepped in one run, worst residual {runs['fit_residual_lsb']:.3f} LSB, "
        f"1.6 GHz at {runs['fit_target_code']:.2f}).",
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

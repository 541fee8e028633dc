"""The lane's training at one corner: the block runs, the model's export, and the logic's own
training on it in the harness (tb/logic_harness.cpp, --train).

The block runs (exports.block_runs, and the front end's DC sweep for its large-signal limit)
go two ngspice runs side by side; the harness is built beside them. The harness runs fcal and
the CTLE search through the registers at 0, +100 and -100 ppm of data rate and prints

    lock_us                 the worst of the three, reset to lock (us)
    lock_us_nominal, lock_us_plus_100_ppm, lock_us_minus_100_ppm
    train_failures          failed checks of the three runs
    band, fine_start        fcal's codes (nominal run)
    ctle_code               the CTLE search's code (nominal run)
    fine_locked             the loop's integrator at lock, in LSB (nominal run)
    tracking_swing_ui       the sampling phase's swing over 2 us after training (UIpp)
    loop_latency_cycles_max ck0 cycles from a sampled period to the fine code it moves

and then 'harness end'. A ring that does not oscillate in a block run, bands that do not reach
1.6 GHz, or a fine line that does not rise, leave nothing for fcal to tune: the training then reports no lock without the
harness (lock_us and its three runs at the harness's never-locked time, NOT_LOCKED_US, and one
failed check a run). The lane starts its loop from fine_locked rounded to a whole code (its
integrator's start is a whole code). The model's eye at the trained code is the pattern eye
over the lane's PRBS7 bits on the limited model (linkmodel.eyes with the front end's limiter).

    python3 model/lewvane/training.py --out DIR

trains at the environment's corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER) and
writes DIR/codes.json.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lewvane import blocks, channel, exports, frontend_dc, linkmodel, rates  # noqa: E402

WORKERS = 2                      # ngspice runs side by side
HARNESS_TIMEOUT_S = 600
NOT_LOCKED_US = 1000.0           # the harness's lock time for a training that failed a check
LOCK_RUNS = ("lock_us_nominal", "lock_us_plus_100_ppm", "lock_us_minus_100_ppm")
FIGURES = {"lock_us": float, "lock_us_nominal": float, "lock_us_plus_100_ppm": float,
           "lock_us_minus_100_ppm": float, "train_failures": int, "band": int,
           "fine_start": int, "ctle_code": int, "fine_locked": float,
           "tracking_swing_ui": float, "loop_latency_cycles_max": int, "trim_code": int,
           "trim_residue_mv": float}


class TrainingError(RuntimeError):
    """The harness failed, or its output lacks or garbles a figure."""


class Trained(NamedTuple):
    figures: dict                # the harness's training figures
    codes: dict                  # the lane's codes and the training's figures (JSON); None
                                 # when a check of the training failed
    runs: dict                   # the block runs' results (exports.block_runs)
    limiters: dict               # {resistor code: frontend_dc.Limiter}
    eyes: dict                   # the model's eyes at the trained CTLE code (model_eye)
    pulse: object                # the pulse response at the sampler inputs at that code (V)
    export: str                  # the export file the harness trained on
    trace: str                   # the nominal training's band, fine code, CTLE code and data
                                 # errors per update
    failure: str = ""            # why the training has no lock without the harness


def harness_figures(text):
    """The training's figures from the harness's output: {name: value}. Raises TrainingError
    when the end line is missing or a figure is missing, repeated or not a number of its kind."""
    if not re.search(r"^harness end$", text, re.M):
        raise TrainingError("the harness did not reach its end")
    out = {}
    for name, kind in FIGURES.items():
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise TrainingError(f"{name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise TrainingError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value) or (kind is int and value != int(value)):
            raise TrainingError(f"{name} = {found[0]!r} is not a finite {kind.__name__}")
        out[name] = kind(value)
    return out


def build_harness(folder):
    """Builds the harness in folder (make harness); returns its path."""
    build = subprocess.run(["make", "-s", "-C", blocks.ROOT, "harness", f"HARNESS_DIR={folder}"],
                           capture_output=True, text=True)
    harness = os.path.join(folder, "logic_harness")
    if build.returncode != 0 or not os.path.exists(harness):
        raise TrainingError("harness build failed:\n" + build.stdout + build.stderr)
    return harness


def run_harness(harness, export, trace, log, rate=None):
    """The harness's training on an export, at 12.8 Gb/s or at a rate of its own (a tag such
    as r10g3125); writes its output to log and returns its figures."""
    at = [] if rate is None else ["--rate", rate]
    try:
        run = subprocess.run([harness, "--train", export] + at + ["--trace", trace],
                             capture_output=True, text=True, timeout=HARNESS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TrainingError(f"the harness's training ran past {HARNESS_TIMEOUT_S} s") from None
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TrainingError(f"harness exit code {run.returncode} (see {log}):\n"
                            + run.stderr[-2000:])
    return harness_figures(run.stdout)


def no_lock_figures():
    """The training's figures when the block runs leave fcal nothing to tune: every run at
    NOT_LOCKED_US, one failed check a run."""
    figures = {name: NOT_LOCKED_US for name in LOCK_RUNS}
    return {"lock_us": NOT_LOCKED_US, **figures, "train_failures": len(LOCK_RUNS)}


def fine_start(fine_locked):
    """The whole fine code the lane's integrator starts from; raises outside 0..511."""
    code = int(math.floor(fine_locked + 0.5))
    if not 0 <= code < exports.N_FINE:
        raise TrainingError(f"locked fine code {fine_locked} outside 0..{exports.N_FINE - 1}")
    return code


def model_eye(runs, limiters, code, bits=None, ui=linkmodel.UI, loss_db=channel.LOSS_DB):
    """The model's eyes at one CTLE code on the limited model (linkmodel.eyes) and its pulse
    response at the sampler inputs (V, 1/32 UI grid), at a UI of ui (s), through the bench
    line at a loss of loss_db at 6.4 GHz."""
    freqs, resp = exports.front_end(runs)
    _, pulse = linkmodel.pulse_response(
        freqs, resp[code], lambda f: channel.sdd21(f, loss_db=loss_db), ui=ui)
    bits = linkmodel.lane_bits() if bits is None else bits
    return linkmodel.eyes(pulse, bits, limiter=frontend_dc.limiter_for(code, limiters)), pulse


def codes_from(figures, eyes, runs, corner):
    """The lane's codes dict from the harness's figures and the model's eyes at the trained
    code."""
    code = figures["ctle_code"]
    return {
        "corner": corner,
        "ctle_code": code,
        "ctle_bits": dict(zip(blocks.CTLE_PINS, blocks.code_bits(code, 5))),
        "dco_band": figures["band"],
        "dco_fine": fine_start(figures["fine_locked"]),
        "eye_height_mv": eyes["height_mv"],
        "eye_width_ui": eyes["width_ui"],
        "pd_eye_height_mv": eyes["pd_height_mv"],
        "pd_eye_width_ui": eyes["pd_width_ui"],
        "edge_eye_height_mv": eyes["edge_height_mv"],
        "bits_in_eye": linkmodel.N_LANE_BITS,
        "training": figures,
        "dco_fit_band": runs["fit_band"],
        "dco_fit_codes": runs["fit_codes"],
        "dco_fit_hz": runs["fit_hz"],
        "dco_fit_residual_lsb": runs["fit_residual_lsb"],
        "dco_fit_target_code": runs["fit_target_code"],
        "dco_band_runs_hz": runs["band_runs"],
        "dco_freq_by_band_mid_fine_hz": {str(b): f for b, f in enumerate(runs["band_hz"])},
        "phase_spacing_ps": runs["spacing_ps"],
        "sampler_offset_mv": runs["offset_mv"],
    }


def rate_code(runs, band, freq):
    """The model's fine code (a real number) for freq at a band, by the export's rule."""
    a, s = exports.dco_fit(runs["fit_codes"], runs["fit_hz"])
    return exports.FINE_MID + (freq / runs["band_hz"][band] - 1) * (a + s * exports.FINE_MID) / s


def train(folder, header, netlist, corner, rate=None, loss_db=channel.LOSS_DB):
    """Block runs, export, harness build and training at one corner, all under folder. A dead
    ring, bands that miss 1.6 GHz, or a fine line that does not rise or misses its band's run at
    mid fine give the no-lock figures
    (no_lock_figures), no codes and the reason in failure, also written to folder/no_lock.txt."""
    os.makedirs(folder, exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as side:
        harness = side.submit(build_harness, os.path.join(folder, "harness"))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            dc = pool.submit(frontend_dc.sweep, os.path.join(folder, "frontend_dc"), header,
                             netlist)
            try:
                runs = exports.block_runs(folder, header, netlist, pool)
            except (blocks.DeadRing, exports.OutsideBands, exports.FineNotRising,
                    exports.FineLineOff) as err:
                pool.shutdown(cancel_futures=True)
                failure = f"no lock: {err}"
                with open(os.path.join(folder, "no_lock.txt"), "w") as f:
                    f.write(failure + "\n")
                return Trained(no_lock_figures(), None, {}, {}, {}, None, "", "", failure)
            limiters = frontend_dc.limiters(dc.result())
        harness = harness.result()
    runs["corner"] = corner
    with open(os.path.join(folder, "runs.json"), "w") as f:
        json.dump(runs, f)

    export = os.path.join(folder, "export.txt")
    exports.write(export, exports.export_from_runs(runs, corner, loss_db=loss_db), notes=[
        f"Written by the lane's training at {corner} (model/lewvane/training.py) from its "
        "block runs."] + exports.notes(runs))
    trace = os.path.join(folder, "trace.txt")
    figures = run_harness(harness, export, trace, os.path.join(folder, "harness.log"), rate)
    ui = 1 / rates.rate(rate).rate_bps if rate else linkmodel.UI
    eyes, pulse = model_eye(runs, limiters, figures["ctle_code"], ui=ui, loss_db=loss_db)
    codes = None if figures["train_failures"] else codes_from(figures, eyes, runs, corner)
    if codes is not None:
        codes["loss_db"] = loss_db
        if rate:
            line = rates.rate(rate)
            codes["rate"] = rate
            codes["dco_rate_code"] = rate_code(runs, figures["band"],
                                               line.rate_bps * line.m / rates.BITS_A_PERIOD)
    return Trained(figures, codes, runs, limiters, eyes, pulse, export, trace)


def run(folder, header, netlist, corner, rate=None, loss_db=channel.LOSS_DB):
    """The lane's codes at one corner (train(...).codes). Raises TrainingError when a check of
    the training failed, as the codes then cannot be trusted."""
    trained = train(folder, header, netlist, corner, rate, loss_db)
    if trained.codes is None:
        raise TrainingError(f"{trained.figures['train_failures']} checks of the training "
                            "failed (" + (trained.failure or f"see {folder}/harness.log") + ")")
    return trained.codes


TRACE_COLUMNS = ("time_us", "band", "fine", "ctle", "errors")
ERROR_BIN_US = 0.25


def read_trace(path):
    """A training trace (one line an update: time in us, band, fine code, CTLE code, the data
    samplers' wrong decisions since the line before) as a dict of arrays. Raises ValueError on
    a missing column, a time that runs backwards or a code outside its range."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(TRACE_COLUMNS):
        raise ValueError(f"{path}: {rows.shape[1]} columns, {len(TRACE_COLUMNS)} expected")
    trace = dict(zip(TRACE_COLUMNS, rows.T))
    limits = {"band": exports.N_BANDS, "fine": exports.N_FINE, "ctle": exports.N_CODES}
    if np.any(np.diff(trace["time_us"]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    for name, top in limits.items():
        if np.any((trace[name] < 0) | (trace[name] >= top)):
            raise ValueError(f"{path}: {name} outside 0..{top - 1}")
    if np.any(trace["errors"] < 0):
        raise ValueError(f"{path}: negative error count")
    return trace


def plot_trace(path, png, title):
    """Band, fine code, CTLE code and the data samplers' errors per ERROR_BIN_US against time
    (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace = read_trace(path)
    t = trace["time_us"]
    edges = np.arange(0.0, t[-1] + ERROR_BIN_US, ERROR_BIN_US)
    errors, _ = np.histogram(t, bins=edges, weights=trace["errors"])
    fig, ax = plt.subplots(4, 1, figsize=(6.4, 6), dpi=100, sharex=True)
    for a, name, label in zip(ax, ("band", "fine", "ctle"), ("band", "fine code", "CTLE code")):
        a.step(t, trace[name], where="post", lw=0.7)
        a.set_ylabel(label)
    ax[3].step(edges[:-1], errors, where="post", lw=0.7)
    ax[3].set_yscale("symlog", linthresh=1)
    ax[3].set_ylabel(f"errors / {ERROR_BIN_US:g} us")
    ax[3].set_xlabel("time after reset (us)")
    ax[0].set_title(title, fontsize=9)
    for a in ax:
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic's training on the model at the "
                                             "environment's corner")
    ap.add_argument("--out", required=True, help="folder for the runs and codes.json")
    args = ap.parse_args(argv)
    try:
        codes = run(args.out, blocks.env("SIGNOFF_HEADER"), blocks.env("SIGNOFF_NETLIST"),
                    os.environ.get("SIGNOFF_CORNER", ""))
    except (TrainingError, blocks.NgspiceError, blocks.UnsetVariable, ValueError) as err:
        sys.exit(f"training: {err}")
    with open(os.path.join(args.out, "codes.json"), "w") as f:
        json.dump(codes, f, indent=1)
    print(f"training at {codes['corner']}: band {codes['dco_band']} fine {codes['dco_fine']}, "
          f"CTLE code {codes['ctle_code']}, lock {codes['training']['lock_us']:.1f} us",
          file=sys.stderr)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The lane bench: PRBS7 through the bench channel and the whole transistor lane at one corner.

Run by signoff as a command bench (every leaf block in `cell`), once a corner, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set:

 1. First-cut training on block runs at the corner (model/lewvane/firstcut.py): the CTLE code with
    the widest pattern eye, the DCO band (nearer-band rule) and fine code for 1.6 GHz.
 2. The loop's logic (rtl/) is built for ngspice's d_cosim through Verilator, its integrator
    starting from training's fine code.
 3. The deck: bench driver (PRBS7, both legs at 0 V differential until the pattern starts) ->
    channel -> lw_rx (every block transistors) with the logic closing the loop; the fine code
    reaches lw_fine_dac through kit buffers. The loop is released at T_RELEASE, runs
    N_ACQUIRE updates of acquisition and settling (design review R2), then N_WORDS words of 8
    bits are compared (1016 bits = 8 PRBS7 periods).
 4. Figures, printed as `name = number`: errors, bits, start_update, phase_pkpk_ui,
    eye_height_mv, eye_width_ui, mean_diff_mv, energy_pj_per_bit, the model's eye for the same
    code and bits, model_height_error_pct, model_width_error_pct, cpu_s_per_bit.

It exits non-zero when any simulation fails or stops short, or a measurement cannot be made.
Options (for the bring-up runs, not used by signoff): --words N compares N words instead of 127.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from lewvane import channel, firstcut, measure, raw  # noqa: E402

UI = 78.125e-12                  # 12.8 Gb/s
T_CK = 8 * UI                    # 625 ps: one DCO period carries 8 bits (eighth rate)
T_DRIVER = 1.0e-9                # the driver's pattern starts; legs at 0 V differential before
T_RELEASE = 6.0e-9               # loop released (data at the samplers from about 4.2 ns)
N_ACQUIRE = 32                   # updates of acquisition and settling before comparison (R2)
N_WORDS = 127                    # 8-bit words compared: 1016 bits, every PRBS7 bit through
                                 # each of the eight data samplers
KP, KP_ACQ, KI, GEAR_LEN = 2, 8, 16, 16   # loop gains (plan defaults; KI in 1/256 LSB)
IREF = 50e-6
CHANNEL_DELAY = (2.5e-9, 4.5e-9)  # search range of the bulk + front-end delay for the eye
TMAX = 2.5e-12                   # the lane's largest time step (see deck())
RTL = ["lw_demux.sv", "lw_vote.sv", "lw_loopfilter.sv", "lw_cosim.sv"]


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set: run the lane through signoff")
    return value


def build_cosim(folder, init_fine):
    """Builds the loop's logic for d_cosim with its integrator starting at init_fine."""
    os.makedirs(folder, exist_ok=True)
    for stale in ("_obj_dir", ".so", "inputs.h", "outputs.h"):
        p = os.path.join(folder, stale)
        if os.path.isdir(p):
            shutil.rmtree(p)
        elif os.path.exists(p):
            os.remove(p)
    args = ["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "lw_cosim",
            f"-GKP={KP}", f"-GKP_ACQ={KP_ACQ}", f"-GKI={KI}", f"-GGEAR_LEN={GEAR_LEN}",
            f"-GINIT_FINE={init_fine}"] + [os.path.join(ROOT, "rtl", f) for f in RTL]
    r = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    so = os.path.join(folder, ".so")   # vlnggen names it after a .v source; with .sv: ".so"
    with open(os.path.join(folder, "build.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(so):
        fail(f"the d_cosim build failed (see {folder}/build.log)")
    target = os.path.join(folder, "lw_cosim.so")
    os.replace(so, target)
    return target


def level_bits(code, n):
    return [(code >> k) & 1 for k in range(n)]


def deck(corner, header, netlist, chan, drv, cosim, codes, t_stop):
    """The whole lane deck at one corner."""
    ctle, band = codes["ctle_code"], codes["dco_band"]
    c = level_bits(ctle, 5)          # code {r1 r0 c2 c1 c0}
    b = level_bits(band, 5)
    lines = [f"Lewvane lane, corner {corner} (written by benches/lane.py)",
             f".include {header}", f".include {netlist}"]
    for lvl in ("lw_ctle.sp", "lw_dco.sp", "lw_rx.sp"):
        lines.append(f".include {os.path.join(ROOT, 'spice', lvl)}")
    lines += [f".include {chan}", f".include {drv}", "",
              "* Supplies: vdd feeds every block of the lane (its energy is the lane's); vddl feeds",
              "* the bench's kit buffers that stand for the logic's output drivers.",
              "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
              f"Iref vdd iref {IREF:g}",
              "Xdrv txp txn lw_driver", "Xch txp txn padp padn lw_channel",
              "* CTLE code and DCO band: static register levels from training"]
    for name, v in zip(["c0", "c1", "c2", "r0", "r1"], c):
        lines.append(f"V{name} {name} 0 {{{'vdd' if v else '0'}}}")
    for k, v in enumerate(b):
        lines.append(f"Vb{k} b{k} 0 {{{'vdd' if v else '0'}}}")
    lines += ["Xrx padp padn iref c0 c1 c2 r0 r1 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7",
              "+ " + " ".join(f"d{i}" for i in range(8)),
              "+ " + " ".join(f"up{i}" for i in range(8)),
              "+ " + " ".join(f"dn{i}" for i in range(8)),
              "+ ck0 vdd 0 lw_rx", "",
              "* The loop's logic (rtl/) in d_cosim: ck0 and the detector's words in, fine out",
              f"Vrst rstg 0 pwl(0 {{vdd}} {T_RELEASE:.6g} {{vdd}} {T_RELEASE + 20e-12:.6g} 0)",
              "Rrst rstg rstv {50*rscale}",
              ".model lw_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 "
              "fall_delay=1e-12)",
              ".model lw_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
              "t_rise=10e-12 t_fall=10e-12)",
              f".model lw_loop d_cosim(simulation=\"{cosim}\" delay=10e-12)",
              "Ack [ck0 rstv] [ckd rstd] lw_adc",
              "Ad [d7 d6 d5 d4 d3 d2 d1 d0] [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] lw_adc",
              "Aup [up7 up6 up5 up4 up3 up2 up1 up0] [du7 du6 du5 du4 du3 du2 du1 du0] lw_adc",
              "Adn [dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] [dn7d dn6d dn5d dn4d dn3d dn2d dn1d dn0d] "
              "lw_adc",
              "Aloop [ckd rstd dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 du7 du6 du5 du4 du3 du2 du1 du0",
              "+ dn7d dn6d dn5d dn4d dn3d dn2d dn1d dn0d]",
              "+ [fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd] lw_loop",
              "Afine [fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd]",
              "+ [fa7 fa6 fa5 fa4 fa3 fa2 fa1 fa0 vote_up vote_dn upd] lw_dac"]
    # The logic's output drivers: kit BUFx4 cells (the kit cell's netlist comes in with
    # lw_ckdist; a command bench's netlist holds only the kit cells its blocks use).
    # 200 ohm and 5 fF (1 ps) between each bridge and its buffer: the bridge's ideal source
    # straight on the kit cell's extracted input network held the step near 10 fs.
    for k in range(8):
        lines.append(f"Rfb{k} fa{k} fb{k} {{200*rscale}}")
        lines.append(f"Cfb{k} fb{k} 0 {{5f*cscale}}")
        lines.append(f"Xfb{k} 0 vddl fb{k} f{k} BUFx4_ASAP7_75t_L")
    save = ["v(xrx.sp)", "v(xrx.sn)", "v(ck0)", "v(vote_up)", "v(vote_dn)", "v(upd)",
            "i(vdd)"] + [f"v(d{i})" for i in range(8)] + [f"v(f{k})" for k in range(8)]
    # KLU: the default sparse solver stalls with XSPICE bridges next to BSIM-CMG devices;
    # rshunt gives the OSDI devices' internal thermal nodes a DC path (the operating point
    # failed without it). Steps of at most 2.5 ps: larger ones collapse the step to 1e-24 s (at
    # 3 ps: 11.1 ns into the tt lane and 26 ps into the ff lane; 4-6 ps within 120 ps; trapezoidal
    # steps of 3 ps at 4.4 ns at ff), and not without the sixteen samplers. 2.5 ps ran 14 ns at tt
    # and ff with 19 % fewer time points than 2 ps (4.4 Newton iterations a point at any step).
    # itl4 lets a hard time point iterate before its step is cut.
    # Batch analysis streams the saved vectors to the raw file as it runs.
    lines += ["", ".options klu method=gear rshunt=1e9 itl4=40",
              ".save " + " ".join(save), f".tran 1p {t_stop:.6g} 0 {TMAX:g}", ".end"]
    return "\n".join(lines) + "\n"


# xtrtol: an XSPICE element would otherwise cut trtol from 7 to 1 for the whole lane.
SPICEINIT = """set num_threads=1
set filetype=binary
set xtrtol=7
set ng_nomodcheck
set norefvalue
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""


def run_deck(folder, text):
    with open(os.path.join(folder, "lane.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    before = os.times()
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "-r", "lane.raw", "-o", "lane.log", "lane.sp"],
                       cwd=folder)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    wall = time.time() - t0
    log = open(os.path.join(folder, "lane.log"), errors="replace").read()
    if r.returncode != 0:
        fail(f"ngspice exited {r.returncode} (see {folder}/lane.log)")
    # ngspice can stop a run and still exit 0 (kit notes): any of these voids it.
    m = re.search(r"^.*(?:^\s*Error|[Ee]rror:|aborted|[Tt]imestep too small).*$", log, re.M)
    if m:
        fail(f"ngspice: {m.group(0).strip()} (see {folder}/lane.log)")
    return cpu, wall, log


def measure_lane(folder, bits_tx, codes, vdd, n_words, model_eye):
    v = raw.read_raw(os.path.join(folder, "lane.raw")).vectors
    names = {k.lower(): k for k in v}
    def vec(name):
        key = names.get(name.lower())
        if key is None:
            raise measure.MeasurementError(f"vector {name} is missing from lane.raw")
        return np.asarray(v[key])
    t = vec("time")
    sp, sn = vec("v(xrx.sp)"), vec("v(xrx.sn)")
    ck0 = vec("v(ck0)")
    d = [vec(f"v(d{i})") for i in range(8)]
    # Loop updates: count from the release; comparison starts N_ACQUIRE updates later.
    votes, upd_times = measure.update_votes(t, vec("v(upd)"), vec("v(vote_up)"),
                                            vec("v(vote_dn)"), vdd)
    after = upd_times >= T_RELEASE
    first = int(np.argmax(after))
    if not after.any() or first + N_ACQUIRE >= upd_times.size:
        raise measure.MeasurementError("the loop made too few updates after its release")
    t_cmp = upd_times[first + N_ACQUIRE]
    start_update = N_ACQUIRE
    # Recovered words: d sampled a quarter period after each ck0 edge from t_cmp on.
    words, edges = measure.sample_words(t, ck0, d, vdd, delay=T_CK / 4, t_start=t_cmp)
    if words.shape[0] < n_words:
        raise measure.MeasurementError(f"only {words.shape[0]} words after comparison start; "
                                       f"{n_words} needed")
    words, edges = words[:n_words], edges[:n_words]
    rx = measure.words_to_bits(words)
    period = channel.prbs7(127)
    cmp = measure.compare_bits(rx, period)
    t_end = edges[-1] + T_CK
    # Phase history over the compared span (tracking gear: Kp 2, Ki 1/16 LSB).
    span = (upd_times >= t_cmp) & (upd_times < t_end)
    traj = measure.vote_phase_pkpk(votes[span], KP, KI / 256)
    # Eye at the sampler inputs over the transmitted bits that were compared: rx[k] is
    # pattern bit (k + offset) mod 127; the word registered at ck0 edge w was sampled about
    # two DCO periods earlier and left the driver CHANNEL_DELAY before that.
    est = (edges[0] - 2 * T_CK - T_DRIVER - 3.2e-9) / UI
    j0 = cmp.offset + 127 * int(round((est - cmp.offset) / 127))
    if j0 < 0 or j0 + cmp.bits > len(bits_tx):
        raise measure.MeasurementError(f"compared bits map to driver bits {j0}.. outside the "
                                       "pattern sent")
    e = measure.eye(t, sp - sn, bits_tx[j0:j0 + cmp.bits], UI, T_DRIVER + j0 * UI,
                    delay_range=CHANNEL_DELAY)
    t_eye0 = T_DRIVER + j0 * UI + e.delay
    mean = measure.mean_differential(t, sp - sn, t_eye0, t_eye0 + cmp.bits * UI)
    energy = measure.energy_pj_per_bit(t, vec("i(vdd)"), vdd, edges[0], t_end, cmp.bits)
    plots(folder, t, sp - sn, e, bits_tx[j0:j0 + cmp.bits], T_DRIVER + j0 * UI, votes, upd_times,
          first, t_cmp)
    fig = {
        "errors": cmp.errors, "bits": cmp.bits, "start_update": start_update,
        "compare_start_ns": t_cmp * 1e9, "phase_pkpk_ui": traj.pkpk,
        "phase_drift_ui": traj.drift,
        "eye_height_mv": e.height * 1e3, "eye_width_ui": e.width,
        "eye_delay_ns": e.delay * 1e9, "mean_diff_mv": mean * 1e3,
        "energy_pj_per_bit": energy,
    }
    if model_eye is not None:
        mh, mw = model_eye
        fig["model_eye_height_mv"] = mh
        fig["model_eye_width_ui"] = mw
        fig["model_height_error_pct"] = abs(mh - fig["eye_height_mv"]) / abs(fig["eye_height_mv"]) * 100
        fig["model_width_error_pct"] = abs(mw - fig["eye_width_ui"]) / abs(fig["eye_width_ui"]) * 100
    return fig


def plots(folder, t, v, e, bits, t_first, votes, upd_times, first, t_cmp):
    """The eye at the sampler inputs over the compared bits, and the loop's phase from its
    votes since release (PNG files in the run folder; `make plots` copies the typical ones)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    start = t_first + e.delay
    for k in range(0, len(bits) - 2):
        t0 = start + (k - 0.5) * UI
        sel = (t >= t0) & (t <= t0 + 2 * UI)
        ax.plot((t[sel] - t0) / UI - 0.5, v[sel] * 1e3, color="C0", lw=0.3, alpha=0.3)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("v(sp) - v(sn) (mV)")
    ax.set_title(f"sampler inputs, {len(bits)} bits: {e.height * 1e3:.0f} mVppd x {e.width:.2f} UI")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "lane_eye.png"))
    plt.close(fig)
    kp = np.where(np.arange(votes.size - first) < GEAR_LEN, KP_ACQ, KP).astype(float)
    traj = measure.vote_phase_pkpk(votes[first:], kp, KI / 256)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.step(np.arange(traj.phase.size), traj.phase, where="post", lw=0.8)
    ax.axvline(N_ACQUIRE, color="C3", lw=0.8, ls="--", label="comparison starts")
    ax.set_xlabel("update after release (1.25 ns each)")
    ax.set_ylabel("phase from votes (UI)")
    ax.legend(fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "lane_phase.png"))
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--words", type=int, default=N_WORDS,
                    help="words compared (127 in the bench; fewer in bring-up timing runs)")
    ap.add_argument("--timing-bits", type=int, default=0,
                    help="bring-up: simulate only this many bits after the driver starts, "
                         "print the CPU seconds a bit, and stop (no figures)")
    ap.add_argument("--codes", help="bring-up: take the codes from this firstcut.json of an "
                                    "earlier run at the same corner instead of training again")
    args = ap.parse_args(argv)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder, corner = env("SIGNOFF_DIR"), env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    os.makedirs(folder, exist_ok=True)

    # 1. First-cut training at this corner (block runs).
    if args.codes:
        with open(args.codes) as f:
            codes = json.load(f)
    else:
        codes = firstcut.run(os.path.join(folder, "firstcut"), header, netlist, corner=corner)
    print(f"ctle_code = {codes['ctle_code']}")
    print(f"band = {codes['dco_band']}")
    print(f"fine_start = {codes['dco_fine']}")

    # 2. The logic for d_cosim.
    cosim = build_cosim(os.path.join(folder, "cosim"), codes["dco_fine"])

    # 3. Stimulus and deck. The compared words end about T_RELEASE + N_ACQUIRE updates +
    #    words x 625 ps; two more DCO periods cover the pipeline.
    t_stop = T_RELEASE + (N_ACQUIRE + 2) * 2 * T_CK + (args.words + 4) * T_CK
    if args.timing_bits:
        t_stop = T_DRIVER + args.timing_bits * UI
    n_bits = int(np.ceil((t_stop - T_DRIVER) / UI)) + 8
    bits_tx = channel.prbs7(n_bits)
    chan = os.path.join(folder, "channel.sp")
    drv = os.path.join(folder, "driver.sp")
    channel.write_spice(chan)
    channel.write_driver(drv, bits_tx, T_DRIVER)
    text = deck(corner, header, netlist, chan, drv, cosim, codes, t_stop)
    cpu, wall, _ = run_deck(folder, text)
    v = raw.read_raw(os.path.join(folder, "lane.raw")).vectors
    raw.check_end(np.asarray(v["time"]), t_stop)
    sim_bits = t_stop / UI
    print(f"simulated_bits = {sim_bits:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / sim_bits:.3f}")
    if args.timing_bits:
        return

    # 4. Figures.
    model_eye = (codes["eye_height_mv"], codes["eye_width_ui"])
    try:
        fig = measure_lane(folder, bits_tx, codes, vdd, args.words, model_eye)
    except (measure.MeasurementError, raw.RawFileError) as exc:
        fail(f"measurement: {exc}")
    with open(os.path.join(folder, "lane.json"), "w") as f:
        json.dump({"codes": codes, "figures": fig, "cpu_s": cpu, "wall_s": wall}, f, indent=1,
                  default=float)
    for k, val in fig.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")


if __name__ == "__main__":
    main()

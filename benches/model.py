#!/usr/bin/env python3
"""The model bench: the logic's training on the model at one corner, then the model's eye,
budgets, statistical eye and jitter tolerance at the trained CTLE code, at 12.8 Gb/s and at one
line rate of each oversampling and 10.3125 Gb/s."""

import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lewvane import blocks, budget, exports, frontend_check, frontend_dc, jtol  # noqa: E402
from lewvane import linkmodel, measure, rates  # noqa: E402
from lewvane import statistical, training  # noqa: E402
import dco  # noqa: E402
import dco_measure  # noqa: E402
import frontend_offset  # noqa: E402
import mismatch  # noqa: E402
import sampler_mc  # noqa: E402

T_CK = 625e-12                   # one DCO period
FRONTEND_SEEDS = tuple(range(1, 9))
PUSH_MV = 10.0                   # supply step each way for the ring's pushing
RESOLVE_WINDOW = 80e-12          # s: the sampler row's resolution time, for which the
                                 # retimer's setup is laid out
PRE_DECISION = 0.3               # V: the decision the other way just before the one judged
SAMPLER_VCM = 0.48               # V, inside the sampler bus's 0.45-0.52 V window
JTOL_HZ = 2e6
JTOL_CURVE_HZ = (0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6)
JTOL_MASK_UIPP = 0.5
RATE_FIGURES = ("r10g3125", "r6g25", "r3g125", "r1g25")


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def sensitivity_deck(header, netlist, vids):
    """Two lw_sampler copies behind kit clock inverters and 300 ohm source legs, each output
    loaded by a kit input (blocks.INV_CIN): a decision of PRE_DECISION the other way, then the
    one judged (copy a at +vids[0], copy b at -vids[1]);
    prints, for each, its SR latch output that should be high, RESOLVE_WINDOW after the
    clock's 50 % edge, as `late<k> = <v>`."""
    lines = ["lewvane model: sampler sensitivity within its resolution window",
             f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             "* clock rising near 205 ps (the decision the other way) and 825 ps (judged)",
             "Vcki cki 0 pwl(0 {vdd} 185p {vdd} 215p 0 497.5p 0 527.5p {vdd} 810p {vdd} "
             "840p 0)"]
    for k, (sign, vid) in enumerate(zip((1, -1), vids)):
        before, judged = -sign * PRE_DECISION, sign * vid
        for leg, half in (("p", 0.5), ("n", -0.5)):
            lines += [f"V{leg}{k} s{leg}{k} 0 pwl(0 {SAMPLER_VCM + half * before:.9f} 650p "
                      f"{SAMPLER_VCM + half * before:.9f} 660p {SAMPLER_VCM + half * judged:.9f})",
                      f"R{leg}{k} s{leg}{k} in{leg}{k} {{300*rscale}}",
                      f"Cw{leg}{k} in{leg}{k} 0 {{cwire*cscale}}"]
        lines += [f"Xck{k} 0 vdd cki ck{k} INVx2_ASAP7_75t_L",
                  f"Xs{k} inp{k} inn{k} ck{k} q{k} qb{k} vdd 0 lw_sampler",
                  f"Cq{k} q{k} 0 {{{blocks.INV_CIN * 1e15:g}f*cscale}}",
                  f"Cqb{k} qb{k} 0 {{{blocks.INV_CIN * 1e15:g}f*cscale}}"]
    lines += [".options method=gear", ".control", "tran 1p 1n 0 1p",
              "let last = length(time) - 1", "let tend = time[last]", 'echo "tend = $&tend"',
              "let vh = v(vdd)[0]/2"]
    for k, out in enumerate(("q0", "qb1")):
        lines += [f"meas tran tck{k} when v(ck{k})=$&vh rise=1 td=700p",
                  f"let tdead{k} = tck{k} + {RESOLVE_WINDOW:g}",
                  f"meas tran late{k} find v({out}) at=$&tdead{k}",
                  f'echo "late{k} = $&late{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resolved(log, vdd):
    """[copy a resolved, copy b resolved] from a sensitivity run's log: the output that should
    be high is above vdd / 2 at the deadline. Raises on a missing or garbled value or a run
    that stopped short."""
    m = re.findall(r"^tend = (\S+)", log, re.M)
    if not m or not float(m[-1]) >= 1e-9 * (1 - 1e-6):
        raise sampler_mc.BenchError("the sensitivity run stopped short of 1 ns")
    out = []
    for k in range(2):
        found = re.findall(rf"^late{k} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise sampler_mc.BenchError(f"late{k} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise sampler_mc.BenchError(f"late{k} unreadable: {found[0]!r}") from None
        if not np.isfinite(value):
            raise sampler_mc.BenchError(f"late{k} is not finite")
        out.append(value > vdd / 2)
    return out


def sensitivity_mv(folder, header, netlist, vdd):
    """The least input (mV, differential) that lw_sampler decides right within RESOLVE_WINDOW,
    right after a decision of PRE_DECISION the other way, the worse of both signs: bisection
    as the sampler_mc bench's, one run a step. The voltage budget takes the larger of this and
    the sampler row's 20 mV, which also stands for the noise and memory that a nominal
    transient does not show."""
    os.makedirs(folder, exist_ok=True)
    blocks.write_spiceinit(folder)
    step = [0]

    def decide(vids):
        log = sampler_mc.run(folder, f"step{step[0]:02d}", sensitivity_deck(header, netlist, vids))
        step[0] += 1
        return np.array(resolved(log, vdd))

    found, _ = sampler_mc.search(decide, 2)
    return 1e3 * float(np.max(found))


def frontend_sigma_mv(folder, header, netlist, code):
    """Sample sigmas (mV) of the CTLE and buffer's offset at the sampler bus at one code, after
    and before the training's trim at that code, over FRONTEND_SEEDS (the frontend_offset
    bench's method), and that bench's figures at the code."""
    r = frontend_offset.measure(folder, header, netlist, FRONTEND_SEEDS, (code,))[0][code]
    return mismatch.mean_sigma(r.trimmed_mv)[1], mismatch.mean_sigma(r.bus_mv)[1], r


def pushing_hz_per_mv(folder, header, netlist, band, fine):
    """The ring's supply pushing at one code (Hz a mV), from runs with vdd PUSH_MV below and
    above the corner's."""
    os.makedirs(folder, exist_ok=True)
    f = {}
    for sign in (-1, 1):
        shifted = dco.shifted_header(header, folder, sign * PUSH_MV * 1e-3)
        sub = os.path.join(folder, "up" if sign > 0 else "down")
        f[sign] = blocks.dco_freq(sub, shifted, netlist, band, fine)
    pct = dco_measure.pushing_pct_per_mv(f[-1], f[1], dco_measure.F_TARGET, PUSH_MV)
    return pct / 100 * dco_measure.F_TARGET


def phase_error_ps(spacing_ps):
    """Worst distance of a phase from p x T/16 after phase 0 (ps), from the sixteen spacings."""
    spacing = np.asarray(spacing_ps, dtype=float)
    if spacing.shape != (16,) or not np.all(np.isfinite(spacing)) or np.any(spacing <= 0):
        raise ValueError("sixteen positive phase spacings needed")
    ideal = spacing.sum() / 16
    place = np.concatenate([[0.0], np.cumsum(spacing[:-1])])
    return float(np.max(np.abs(place - ideal * np.arange(16))))


def lsb_ui(fit_codes, fit_hz):
    """UI moved by one fine LSB held one update (8 UI a DCO period, 1.25 ns an update)."""
    _, slope = exports.dco_fit(fit_codes, fit_hz)
    return 8 * slope * budget.UPDATE_S


def at_rate(r, runs, limiters, code, cycles, pushing, voltage_terms, bits):
    """The model at one line rate r (rates.Rate) from this corner's block runs, at the trained
    CTLE code: the pattern eye at the rate's UI on the limited model, the fine LSB at the ring
    code that the rate needs (the export's rule), the loop model at the rate's gains, the
    timing budget (the loop model's own swing for the harness's, the latency one ck0 cycle
    longer at m > 1, the pushing as the same share of f), the voltage budget on the measured
    sensitivity and offsets (voltage_terms: sensitivity_mv, sampler_sigma_mv, frontend_sigma_mv,
    sampler_source, frontend_source), the jitter tolerance at 2 MHz x R / 12.8 Gb/s and the
    proportional path's slew margin. Returns the `name = number` lines and the budgets' source
    lines, each name prefixed with the rate's."""
    f = rates.ring_hz(r)
    ui = rates.ui_s(r)
    ui_ps = ui * 1e12
    band, fine = rates.ring_code(runs, f)
    g = rates.lsb_ui(r, rates.fine_lsb_rel(runs, f))
    eyes, pulse = training.model_eye(runs, limiters, code, bits, ui=ui)
    eye = measure.pattern_eye_from_pulse(pulse, exports.SAMPLES_PER_UI, bits,
                                         limiter=frontend_dc.limiter_for(code, limiters))

    loop = rates.loop(r, g, cycles)
    rj_ui = math.hypot(budget.RJ_DCO_PS, budget.RJ_INPUT_PS) / ui_ps
    own = jtol.dither(bits, loop, rj_ui).dither_uipp
    tb = budget.timing_budget(
        width_ui=eye.width, dither_uipp=own, latency_s=rates.latency_s(r, cycles), lsb_ui=g,
        pushing_hz_per_mv=pushing * f / dco_measure.F_TARGET, kp_lsb=r.gains.kp, ui_s=ui,
        update_s=rates.update_s(r), dco_ui=rates.ui_a_period(r),
        swing_source="the loop model's own swing at the rate's gains (model estimate)",
        pushing_source=f"scaled to {f / 1e6:.2f} MHz from the share of f measured at the "
                       "trained code")
    vb = budget.voltage_budget(eye, voltage_terms["sampler_sigma_mv"],
                               voltage_terms["frontend_sigma_mv"],
                               voltage_terms["sensitivity_mv"], tb.terms["window_ui"],
                               sampler_source=voltage_terms["sampler_source"],
                               frontend_source=voltage_terms["frontend_source"])
    tol = jtol.jtol_uipp(rates.jtol_hz(r), tb.tracking_ui, tb.dither_ps / ui_ps, bits, loop,
                         rj_ui)

    p = r.name
    k = r.gains
    lines = [f"{p}_rate_gbps = {r.rate_bps / 1e9:g}", f"{p}_m = {r.m}",
             f"{p}_ring_mhz = {f / 1e6:.4f}", f"{p}_ratio_5p11 = {rates.ratio_register(r)}",
             f"{p}_kp = {k.kp}", f"{p}_kp_acq = {k.kp_acq}", f"{p}_ki = {k.ki}",
             f"{p}_ki_acq = {k.ki_acq}", f"{p}_gear = {k.gear}",
             f"{p}_dco_band = {band}", f"{p}_dco_fine = {fine:.1f}", f"{p}_dco_lsb_ui = {g:.5f}",
             f"{p}_ui_ps = {ui_ps:.3f}", f"{p}_update_ns = {rates.update_s(r) * 1e9:.4f}",
             f"{p}_eye_height_mv = {eyes['height_mv']:.2f}",
             f"{p}_eye_width_ui = {eyes['width_ui']:.4f}",
             f"{p}_eye_width_ps = {eyes['width_ui'] * ui_ps:.2f}"]
    lines += budget.lines(vb, f"{p}_vbudget")
    lines += budget.lines(tb, f"{p}_tbudget")
    lines += [f"{p}_tbudget_margin_ui = {tb.margin_ps / ui_ps:.4f}",
              f"{p}_jtol_khz = {rates.jtol_hz(r) / 1e3:.2f}",
              f"{p}_jtol_uipp = {tol.uipp:.3f}", f"{p}_jtol_capped = {int(tol.capped)}",
              f"{p}_jtol_limit_ui = {tol.limit_ui:.4f}",
              f"{p}_jtol_own_dither_uipp = {tol.own_dither_uipp:.4f}",
              f"{p}_slew_margin = {rates.slew_margin(r, k.kp, g):.3f}"]
    sources = budget.source_lines(vb, f"{p}_vbudget") + budget.source_lines(tb, f"{p}_tbudget")
    return lines, sources


def cpu_s():
    """CPU seconds of this process and its finished children so far."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def plot_jtol(tolerances, png, title):
    """Sinusoidal jitter tolerance against frequency, with the stretch row's point (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.array([t.f_hz for t in tolerances]) / 1e6
    a = np.array([t.uipp for t in tolerances])
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.loglog(f, a, "o-", lw=0.9, ms=3, label="model estimate")
    ax.loglog([JTOL_HZ / 1e6], [JTOL_MASK_UIPP], "rv", label=f"{JTOL_MASK_UIPP} UIpp at 2 MHz")
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerance (UIpp)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main():
    header = os.path.abspath(blocks.env("SIGNOFF_HEADER"))
    netlist = os.path.abspath(blocks.env("SIGNOFF_NETLIST"))
    folder, corner = blocks.env("SIGNOFF_DIR"), blocks.env("SIGNOFF_CORNER")
    vdd = float(blocks.env("SIGNOFF_VDD"))
    os.makedirs(folder, exist_ok=True)

    trained = training.train(os.path.join(folder, "training"), header, netlist, corner)
    codes, runs, fig = trained.codes, trained.runs, trained.figures
    if codes is None:
        # no lock: the training's own figures (lock_us is the harness's never-locked time)
        for name, value in fig.items():
            print(f"{name} = {value}")
        print(f"model: {fig['train_failures']} checks of the training failed, so it has no "
              "codes to model (" + (trained.failure or f"see {folder}/training/harness.log")
              + ")", file=sys.stderr)
        return
    code = codes["ctle_code"]
    cpu_training = cpu_s()
    with open(os.path.join(folder, "codes.json"), "w") as f:
        json.dump(codes, f, indent=1)

    # the model's eye at every code, one PRBS7 period (its pattern eye is periodic)
    period = linkmodel.lane_bits(frontend_check.PERIOD_BITS)
    heights = {c: training.model_eye(runs, trained.limiters, c, period)[0]["height_mv"]
               for c in range(exports.N_CODES)}
    high = frontend_check.high_gain_code(exports.front_end(runs)[1], heights, code)

    # sampler sensitivity, front-end offset at the trained code, the ring's pushing, the
    # transistor front end at the trained and the high-gain code
    with ThreadPoolExecutor(max_workers=training.WORKERS) as pool:
        sens = pool.submit(sensitivity_mv, os.path.join(folder, "sensitivity"), header,
                           netlist, vdd)
        frontend = pool.submit(frontend_sigma_mv, os.path.join(folder, "frontend_offset"),
                               header, netlist, code)
        push = pool.submit(pushing_hz_per_mv, os.path.join(folder, "pushing"), header, netlist,
                           runs["fit_band"], runs["spacing_code"])
        checks = {c: pool.submit(frontend_check.transistor_eye,
                                 os.path.join(folder, f"frontend_check_{c:02d}"), header,
                                 netlist, c) for c in (code, high)}
        sensitivity, (fe_sigma, fe_untrimmed, fe), pushing = (sens.result(), frontend.result(),
                                                              push.result())
        checked = {c: job.result() for c, job in checks.items()}
    cpu_runs = cpu_s() - cpu_training

    # the model at the trained code
    eyes, pulse = trained.eyes, trained.pulse
    limiter = frontend_dc.limiter_for(code, trained.limiters)
    bits = linkmodel.lane_bits()
    eye = measure.pattern_eye_from_pulse(pulse, exports.SAMPLES_PER_UI, bits, limiter=limiter)
    sampler_sigma = mismatch.mean_sigma(runs["offset_mv"])[1]
    g = lsb_ui(runs["fit_codes"], runs["fit_hz"])
    latency_s = fig["loop_latency_cycles_max"] * T_CK
    tb = budget.timing_budget(width_ui=eye.width, dither_uipp=fig["tracking_swing_ui"],
                              latency_s=latency_s, lsb_ui=g, pushing_hz_per_mv=pushing)
    vb = budget.voltage_budget(
        eye, sampler_sigma, fe_sigma, sensitivity, tb.terms["window_ui"],
        sampler_source=f"the offset sigma of the training's {len(runs['offset_mv'])} seeded "
                       "samplers (transistors)",
        frontend_source=f"the offset sigma at the sampler bus of {len(FRONTEND_SEEDS)} seeded "
                        f"front ends trimmed at code {code} (transistors)")
    stat = statistical.statistical_eye(pulse, exports.SAMPLES_PER_UI, bits, limiter=limiter)
    tub = statistical.bathtub(stat)
    stat_height, _ = statistical.eye_opening(stat)
    statistical.plot_bathtub(tub, os.path.join(folder, "bathtub.png"))
    training.plot_trace(trained.trace, os.path.join(folder, "training_trace.png"),
                        f"training at {corner}, 0 ppm (RTL on the model)")
    loop = jtol.Loop(lsb_ui=g, latency=tb.latency_updates)
    curve = [jtol.jtol_uipp(f, tb.tracking_ui, tb.dither_ps / budget.UI_PS, bits, loop)
             for f in JTOL_CURVE_HZ]
    tol = curve[JTOL_CURVE_HZ.index(JTOL_HZ)]
    plot_jtol(curve, os.path.join(folder, "jtol.png"),
              f"jitter tolerance at {corner}, random jitter {tol.rj_ui * budget.UI_PS:.2f} ps rms "
              "(model estimate)")
    slew = rates.slew_margin(rates.rate("r12g8"), loop.kp_lsb, g)
    cpu_before_rates = cpu_s()

    # the model at the other line rates, the same code and block runs
    voltage_terms = {"sensitivity_mv": sensitivity, "sampler_sigma_mv": sampler_sigma,
                     "frontend_sigma_mv": fe_sigma, "sampler_source": vb.terms[
                         "sampler_sigma_mv"].source,
                     "frontend_source": vb.terms["frontend_sigma_mv"].source}
    at_rates = [at_rate(rates.rate(name), runs, trained.limiters, code,
                        fig["loop_latency_cycles_max"], pushing, voltage_terms, bits)
                for name in RATE_FIGURES]
    cpu_rates = cpu_s() - cpu_before_rates

    for name in training.FIGURES:
        print(f"{name} = {fig[name]}")
    print(f"dco_fine = {codes['dco_fine']}")
    print(f"dco_fit_band = {runs['fit_band']}")
    print(f"dco_lsb_ui = {g:.5f}")
    print(f"eye_height_mv = {eyes['height_mv']:.2f}")
    print(f"eye_width_ui = {eyes['width_ui']:.4f}")
    print(f"pd_eye_height_mv = {eyes['pd_height_mv']:.2f}")
    print(f"pd_eye_width_ui = {eyes['pd_width_ui']:.4f}")
    worst = 0.0
    for tag, c in (("trained", code), ("high", high)):
        tr_mv = 1e3 * checked[c].height
        err = frontend_check.error_pct(heights[c], tr_mv)
        worst = max(worst, err)
        print(f"frontend_check_{tag}_code = {c}")
        print(f"frontend_check_{tag}_model_mv = {heights[c]:.2f}")
        print(f"frontend_check_{tag}_transistor_mv = {tr_mv:.2f}")
        print(f"frontend_check_{tag}_transistor_width_ui = {checked[c].width:.4f}")
        print(f"frontend_check_{tag}_error_pct = {err:.2f}")
    print(f"frontend_check_error_pct = {worst:.2f}")
    print(f"sampler_offset_sigma_mv = {sampler_sigma:.3f}")
    print(f"sampler_offset_nominal_mv = {runs['offset_nominal_mv']:.3f}")
    print(f"frontend_offset_sigma_mv = {fe_untrimmed:.3f}")
    print(f"frontend_trimmed_sigma_mv = {fe_sigma:.3f}")
    print(f"frontend_offset_nominal_mv = {fe.nominal_mv:.3f}")
    print(f"sampler_sensitivity_mv = {sensitivity:.3f}")
    print(f"pushing_pct_per_mv = {100 * pushing / dco_measure.F_TARGET:.4f}")
    print("\n".join(budget.lines(vb, "vbudget")))
    print("\n".join(budget.source_lines(vb, "vbudget")))
    print("\n".join(budget.lines(tb, "tbudget")))
    print("\n".join(budget.source_lines(tb, "tbudget")))
    print(f"dco_phase_error_nominal_ps = {phase_error_ps(runs['spacing_ps']):.3f}")
    print("dco_phase_error_nominal_ps is the training's ring without mismatch at the converter "
          "outputs, not a budget term")
    print(f"stat_eye_height_mv = {1e3 * stat_height:.2f}")
    print(f"bathtub_width_ui = {tub.width_ui:.4f}")
    print(f"jtol_2mhz_uipp = {tol.uipp:.3f}")
    print(f"jtol_capped = {int(tol.capped)}")
    print(f"jtol_limit_ui = {tol.limit_ui:.4f}")
    print(f"jtol_dither_uipp = {tol.dither_uipp:.4f}")
    print(f"jtol_own_dither_uipp = {tol.own_dither_uipp:.4f}")
    for t in curve:
        print(f"jtol_curve_{round(t.f_hz / 1e3)}khz_uipp = {t.uipp:.3f}")
    print("jtol_limit_ui is half of tbudget_tracking_ui less the budget's dither beyond the "
          "loop model's own swing")
    print(f"jtol_slew_margin = {slew:.3f}")
    print("jtol_slew_margin is Kp g / 1.25 ns less 100 ppm of drift over pi x 0.5 UIpp x 2 MHz")
    print("# rates: " + rates.FIRMWARE_COLUMNS)
    for r in rates.RATES.values():
        print("# rates: " + rates.firmware_line(r))
    for lines, sources in at_rates:
        print("\n".join(lines))
        print("\n".join(sources))
    print("rN_jtol_uipp is the tolerance at 2 MHz x R / 12.8 Gb/s (model estimate), rN_slew_margin "
          "Kp g / T_update less 100 ppm of drift over pi x 0.5 UIpp x that frequency")
    print(f"cpu_s_rates = {cpu_rates:.0f}")
    print(f"cpu_s_training = {cpu_training:.0f}")
    print(f"cpu_s_budget_runs = {cpu_runs:.0f}")
    print(f"cpu_s = {cpu_s():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (training.TrainingError, blocks.NgspiceError, blocks.UnsetVariable,
            sampler_mc.BenchError, frontend_offset.BenchError, mismatch.MismatchError,
            measure.MeasurementError, budget.BudgetError, OSError, ValueError) as err:
        fail(str(err))

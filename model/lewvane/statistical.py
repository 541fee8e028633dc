"""Statistical eye and bathtub at the sampler inputs (model estimate)."""

from typing import NamedTuple

import numpy as np
from scipy.special import erfc

from .measure import (MeasurementError, _check_bits, _longest_run, pattern_eye_from_pulse,
                      pattern_wave)

UI = 78.125e-12
RJ_DCO_S = 0.5e-12           # s rms, the DCO's random jitter (stated)
RJ_INPUT_S = 1.0e-12         # s rms, the input's random jitter (stated)
RJ_S = float(np.hypot(RJ_DCO_S, RJ_INPUT_S))
NOISE_V = 1.0e-3             # V rms at the sampler inputs, differential (assumed)
TARGET_BER = 1e-12
UPSAMPLE = 4                 # the statistical eye's phase grid: 4 x the pulse's


def _q(x):
    return 0.5 * erfc(x / np.sqrt(2.0))


class StatEye(NamedTuple):
    phases: np.ndarray     # UI, phase in the bit window (its grid)
    levels: np.ndarray     # V, decision thresholds
    ber: np.ndarray        # error ratio, levels x phases
    delay: float           # UI, the window's start from the pulse's first sample
    noise_v: float         # V rms, the noise assumed at the sampler inputs
    jitter_s: float        # s rms, the random jitter assumed at the sampling instant
    bits: int              # bits of the pattern whose ISI enters


def statistical_eye(pulse, ui_samples, bits, noise_v=NOISE_V, jitter_s=RJ_S, levels=None,
                    limiter=None, upsample=UPSAMPLE, ui=UI):
    """Error ratio over phase and threshold for the pattern bits (one period, periodic).

    A decision on bit k at phase phi and threshold y sees v(t_k + phi + tau) + n, with Gaussian
    jitter tau (jitter_s rms) and noise n (noise_v rms), so

        P_k(phi, y) = E_tau[ Q(s_k (v(t_k + phi + tau) - y) / noise_v) ]

    and the error ratio is the mean of P_k over the bits.

    pulse: pulse response (V) at ui_samples samples a UI, as for the pattern eye; the window
    is the pattern eye's (measure.pattern_eye_from_pulse, same limiter), its phase grid refined
    upsample times by linear interpolation of the pulse. levels: thresholds (V), by default
    201 across +-1.2 times the wave's largest magnitude. ui: the line rate's UI (s), which
    sets the jitter's share of it. Returns StatEye.
    """
    if not (np.isfinite(noise_v) and noise_v > 0):
        raise MeasurementError(f"noise must be a positive rms voltage, got {noise_v}")
    if not (np.isfinite(jitter_s) and jitter_s >= 0):
        raise MeasurementError(f"jitter must be a non-negative rms time, got {jitter_s}")
    if int(upsample) != upsample or upsample < 1:
        raise MeasurementError(f"upsample must be a positive integer, got {upsample}")
    if ui is None or not (np.isfinite(ui) and ui > 0):
        raise MeasurementError(f"the UI must be a positive time, got {ui}")
    bits = _check_bits(bits)
    m = int(ui_samples)
    window = pattern_eye_from_pulse(pulse, m, bits, limiter=limiter)
    p = np.asarray(pulse, dtype=float).ravel()
    fine = m * int(upsample)
    x = np.arange(p.size * int(upsample)) / upsample
    p_fine = np.interp(x, np.arange(p.size), p)
    wave = pattern_wave(p_fine, fine, bits, True, limiter)
    if levels is None:
        reach = 1.2 * float(np.max(np.abs(wave)))
        levels = np.linspace(-reach, reach, 201)
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 1 or not np.all(np.isfinite(levels)):
        raise MeasurementError("levels must be a non-empty 1-D array of finite thresholds")

    # jitter kernel over the fine phase grid
    step = ui / fine
    reach_k = int(np.ceil(7.5 * jitter_s / step))
    offsets = np.arange(-reach_k, reach_k + 1)
    kernel = (np.exp(-0.5 * (offsets * step / jitter_s) ** 2) if jitter_s > 0
              else np.ones(1))
    kernel /= kernel.sum()

    # error of each bit at each phase and threshold, then the jitter and the mean over bits
    start = int(round(window.delay * fine))
    n = bits.size
    idx = start + np.arange(n)[:, None] * fine + np.arange(-reach_k, fine + reach_k)[None, :]
    v = wave[idx % wave.size]
    sign = (2.0 * bits - 1.0)[:, None]
    ber = np.stack([np.convolve(_q(sign * (v - y) / noise_v).mean(axis=0), kernel, "valid")
                    for y in levels])
    return StatEye(np.arange(fine) / fine, levels, ber, window.delay, float(noise_v),
                   float(jitter_s), int(n))


class Bathtub(NamedTuple):
    phases: np.ndarray     # UI
    ber: np.ndarray        # error ratio at each phase, threshold `level`
    width_ui: float        # longest run of phase with ber <= target
    target: float
    level: float           # V, the threshold
    noise_v: float
    jitter_s: float


def bathtub(stat_eye, target=TARGET_BER, level=0.0):
    """The bathtub at threshold level (V, 0 by default): the error ratio against phase and the
    width in UI of the longest run of phases where it is at most target (no wrap: past the
    window's ends lies another bit)."""
    if not 0 < target < 0.5:
        raise MeasurementError(f"target error ratio must lie in (0, 0.5), got {target}")
    levels = stat_eye.levels
    if not levels[0] <= level <= levels[-1]:
        raise MeasurementError(f"threshold {level} V lies outside the eye's levels")
    ber = np.array([np.interp(level, levels, stat_eye.ber[:, j])
                    for j in range(stat_eye.phases.size)])
    width = _longest_run(ber <= target, False)[1] / stat_eye.phases.size
    return Bathtub(stat_eye.phases, ber, float(width), float(target), float(level),
                   stat_eye.noise_v, stat_eye.jitter_s)


def eye_opening(stat_eye, target=TARGET_BER):
    """(height in V, width in UI) of the eye's contour at the target error ratio: the height is
    the greatest span of thresholds at one phase where the ratio stays at or below target, the
    width that of the bathtub at 0 V."""
    if not 0 < target < 0.5:
        raise MeasurementError(f"target error ratio must lie in (0, 0.5), got {target}")
    spacing = np.diff(stat_eye.levels)
    if spacing.size == 0 or np.any(spacing <= 0):
        raise MeasurementError("the eye's levels must rise")
    height = 0.0
    for j in range(stat_eye.phases.size):
        run = _longest_run(stat_eye.ber[:, j] <= target, False)[1]
        height = max(height, run * float(np.mean(spacing)))
    return height, bathtub(stat_eye, target).width_ui


def contour(stat_eye, target=TARGET_BER):
    """The eye's contour at the target ratio: (phases, top, bottom), top and bottom in V the
    extreme thresholds of the open span around 0 V at each phase (nan where 0 V is closed)."""
    top = np.full(stat_eye.phases.size, np.nan)
    bottom = np.full(stat_eye.phases.size, np.nan)
    zero = int(np.argmin(np.abs(stat_eye.levels)))
    for j in range(stat_eye.phases.size):
        ok = stat_eye.ber[:, j] <= target
        if not ok[zero]:
            continue
        hi = zero
        while hi + 1 < ok.size and ok[hi + 1]:
            hi += 1
        lo = zero
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        top[j], bottom[j] = stat_eye.levels[hi], stat_eye.levels[lo]
    return stat_eye.phases, top, bottom


def plot_bathtub(tub, path):
    """Write a small PNG of the bathtub (error ratio against phase, log scale) to path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ber = np.clip(tub.ber, 1e-30, 1.0)
    fig, ax = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    ax.semilogy(tub.phases, ber, color="tab:blue")
    ax.axhline(tub.target, color="tab:red", linewidth=0.8)
    ax.set_ylim(1e-18, 1.0)
    ax.set_xlim(0.0, 1.0)
    ax.set_xlabel("phase in the bit window (UI)")
    ax.set_ylabel("bit error ratio (model)")
    ax.set_title(f"width {tub.width_ui:.3f} UI at {tub.target:.0e}; "
                 f"RJ {tub.jitter_s * 1e12:.2f} ps, noise {tub.noise_v * 1e3:.1f} mV rms",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path

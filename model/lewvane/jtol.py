"""Sinusoidal jitter tolerance of the bang-bang loop, from a time-step model of the loop (model
estimate).
"""

import math
from typing import NamedTuple

import numpy as np
from scipy.special import ndtr

UI_S = 78.125e-12
UPDATE_S = 1.25e-9
BITS_PER_UPDATE = 16
RJ_UI = math.hypot(0.5e-12, 1.0e-12) / UI_S      # stated: 0.5 ps DCO, 1 ps input, rms
START_ERROR_UI = 0.25
CLAMP_LSB = 256.0                # the 9-bit code's clamp, 0..511, about lock at mid
SEED = 1


class Loop(NamedTuple):
    kp_lsb: float = 2.0
    ki_lsb: float = 1.0 / 16
    lsb_ui: float = 0.006            # UI moved by one LSB held one update
    latency: int = 3                 # updates from the sample to the fine code
    acq_kp_lsb: float = 8.0
    acq_ki_lsb: float = 0.5
    acq_updates: int = 16
    update_s: float = UPDATE_S       # the loop's update period
    bits: int = BITS_PER_UPDATE      # bits carried by one update


class Track(NamedTuple):
    error: np.ndarray                # UI, e[n] from update 0
    start: int                       # first update judged
    max_error_ui: float              # max |e| over the judged span
    dither_uipp: float               # peak-to-peak of e over the judged span


class Tolerance(NamedTuple):
    uipp: float                      # sinusoidal jitter tolerated, UIpp
    f_hz: float
    capped: bool                     # tolerated even at the search's ceiling: at least uipp
    limit_ui: float                  # half the width left to the loop
    dither_uipp: float               # the timing budget's dither
    own_dither_uipp: float           # this model's swing without sinusoidal jitter
    rj_ui: float                     # rms random jitter assumed at the edge samplers
    ppm: float
    seed: int


def transitions(bits, n_updates, per_update=BITS_PER_UPDATE):
    """Transitions in each update's bits (per_update of them, each against the bit before), the
    pattern repeated."""
    bits = np.asarray(bits).astype(int).ravel()
    if bits.size < 2 or not np.all((bits == 0) | (bits == 1)) or np.all(bits == bits[0]):
        raise ValueError("bits must hold both 0 and 1")
    if int(per_update) != per_update or per_update < 1:
        raise ValueError(f"bits an update must be a positive integer, got {per_update}")
    k = np.arange(n_updates * int(per_update))
    stream = bits[k % bits.size]
    before = bits[(k - 1) % bits.size]
    return (stream != before).reshape(n_updates, int(per_update))


def _check_loop(loop):
    if not (loop.kp_lsb > 0 and loop.acq_kp_lsb > 0 and loop.ki_lsb >= 0
            and loop.acq_ki_lsb >= 0 and loop.lsb_ui > 0):
        raise ValueError(f"loop gains and LSB must be positive: {loop}")
    if int(loop.latency) != loop.latency or loop.latency < 0 or loop.acq_updates < 0:
        raise ValueError(f"latency and gear length must be non-negative integers: {loop}")
    if not (np.isfinite(loop.update_s) and loop.update_s > 0):
        raise ValueError(f"the update period must be positive: {loop}")
    if int(loop.bits) != loop.bits or loop.bits < 1:
        raise ValueError(f"bits an update must be a positive integer: {loop}")


def track(bits, sj_uipp, f_hz, n_updates, start, loop=Loop(), rj_ui=RJ_UI, ppm=0.0,
          seed=SEED, start_error_ui=START_ERROR_UI):
    """Run the loop for n_updates; judge the error from update `start`. Returns Track.

    One step is one update of loop.bits bits (16 at 12.8 Gb/s), T_upd = loop.update_s. Each transition gives its edge sampler one vote, UP with
    probability Phi(e / rj_ui), e wrapped into -0.5..0.5 UI; the update's vote v is the sign of
    UP minus DN, taken loop.latency updates late:

        theta_data[n] = A/2 sin(2 pi f_sj n T_upd) + ppm 1e-6 x bits n
        e[n]          = theta_clock[n] - theta_data[n]
        fine[n]       = integ + Kp v,   integ += Ki v    (integ to 1/256 LSB, clamped)
        theta_clock[n + 1] = theta_clock[n] - g fine[n]
    """
    _check_loop(loop)
    if not (np.isfinite(sj_uipp) and sj_uipp >= 0 and np.isfinite(f_hz) and f_hz >= 0):
        raise ValueError("sinusoidal jitter: amplitude and frequency must be finite, >= 0")
    if not (np.isfinite(rj_ui) and rj_ui >= 0):
        raise ValueError(f"random jitter must be finite and >= 0, got {rj_ui}")
    if not 0 <= start < n_updates:
        raise ValueError(f"judged span from {start} is outside the {n_updates} updates")
    edges = transitions(bits, n_updates, loop.bits)
    draws = np.random.default_rng(seed).random(edges.shape)
    n = np.arange(n_updates)
    data = 0.5 * sj_uipp * np.sin(2 * np.pi * f_hz * n * loop.update_s) \
        + ppm * 1e-6 * loop.bits * n
    clock = data[0] + start_error_ui
    votes = [0] * loop.latency
    integ = 0.0
    error = np.empty(n_updates)
    for k in range(n_updates):
        e = clock - data[k]
        error[k] = e
        wrapped = (e + 0.5) % 1.0 - 0.5
        p_up = ndtr(wrapped / rj_ui) if rj_ui > 0 else float(wrapped > 0) + 0.5 * (wrapped == 0)
        count = edges[k].sum()
        ups = np.count_nonzero(draws[k][edges[k]] < p_up)
        votes.append(int(np.sign(2 * ups - count)))
        v = votes.pop(0)
        acquiring = k < loop.acq_updates
        kp = loop.acq_kp_lsb if acquiring else loop.kp_lsb
        ki = loop.acq_ki_lsb if acquiring else loop.ki_lsb
        fine = min(max(integ + kp * v, -CLAMP_LSB), CLAMP_LSB - 1)
        integ = min(max(integ + round(ki * v * 256) / 256, -CLAMP_LSB), CLAMP_LSB - 1)
        clock -= loop.lsb_ui * fine
    judged = error[start:]
    return Track(error, start, float(np.max(np.abs(judged))), float(np.ptp(judged)))


def span(f_hz, loop=Loop(), periods=3):
    """(start, n_updates): the gear, then settling (2 sinusoid periods, at least 400 updates),
    then `periods` sinusoid periods (at least 400 updates) judged."""
    period = 1.0 / (f_hz * loop.update_s) if f_hz > 0 else 0.0
    start = loop.acq_updates + max(int(math.ceil(2 * period)), 400)
    return start, start + max(int(math.ceil(periods * period)), 400)


def dither(bits, loop=Loop(), rj_ui=RJ_UI, ppm=0.0, seed=SEED):
    """The loop's own phase swing without sinusoidal jitter (Track, dither_uipp in UIpp)."""
    start, n = span(0.0, loop)
    return track(bits, 0.0, 0.0, n, start, loop, rj_ui, ppm, seed)


def jtol_uipp(f_hz, tracking_ui, dither_uipp, bits=None, loop=Loop(), rj_ui=RJ_UI, ppm=0.0,
              seed=SEED, max_uipp=64.0):
    """Sinusoidal jitter tolerance at f_hz (UIpp), against the width tracking_ui (UI) left to
    the loop by the timing budget and the budget's dither dither_uipp (UIpp): the largest
    amplitude, by bisection to 1 %, whose max |e| after acquisition stays within

        limit = (tracking_ui - max(0, dither_uipp - own dither)) / 2

    bits: the pattern (the lane's PRBS7 by default). Jitter and noise assumed: rj_ui rms at the
    edge samplers, none else; fixed seed. Returns Tolerance (capped when max_uipp is
    tolerated). Raises when the loop cannot hold even without sinusoidal jitter."""
    if not (np.isfinite(f_hz) and f_hz > 0):
        raise ValueError(f"frequency must be positive, got {f_hz}")
    if not (np.isfinite(tracking_ui) and 0 < tracking_ui <= 1):
        raise ValueError(f"width left to the loop must lie in (0, 1] UI, got {tracking_ui}")
    if dither_uipp is None or not (np.isfinite(dither_uipp) and 0 <= dither_uipp < 1):
        raise ValueError(f"the budget's dither must lie in [0, 1) UIpp, got {dither_uipp}")
    if bits is None:
        from lewvane.channel import prbs7
        bits = prbs7(127)
    own = dither(bits, loop, rj_ui, ppm, seed).dither_uipp
    limit = (tracking_ui - max(0.0, dither_uipp - own)) / 2
    if not limit > 0:
        raise ValueError(f"the budget's dither of {dither_uipp:.4f} UIpp fills the "
                         f"{tracking_ui:.4f} UI left to the loop: no tolerance")
    start, n = span(f_hz, loop)

    def holds(a):
        return track(bits, a, f_hz, n, start, loop, rj_ui, ppm, seed).max_error_ui <= limit

    if not holds(0.0):
        raise ValueError(f"the loop's own error exceeds {limit:.4f} UI without sinusoidal "
                         "jitter: no tolerance")
    lo, hi = 0.0, 0.125
    while holds(hi):
        lo, hi = hi, 2 * hi
        if hi > max_uipp:
            return Tolerance(lo, float(f_hz), True, limit, float(dither_uipp), own,
                             float(rj_ui), float(ppm), seed)
    while hi - lo > 0.01 * hi:
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if holds(mid) else (lo, mid)
    return Tolerance(lo, float(f_hz), False, limit, float(dither_uipp), own, float(rj_ui),
                     float(ppm), seed)


def slew_limit_ui_per_us(loop=Loop()):
    """The proportional path's largest phase slew: Kp g a update, in UI/us."""
    return loop.kp_lsb * loop.lsb_ui / loop.update_s * 1e-6


def sj_slew_ui_per_us(uipp, f_hz):
    """The largest slew of sinusoidal jitter of uipp UIpp at f_hz: pi A f, in UI/us."""
    return math.pi * uipp * f_hz * 1e-6

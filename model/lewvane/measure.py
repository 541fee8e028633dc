"""Measurements of the Lewvane lane: recovered bits, eye, energy and loop phase.

Units: time in seconds, voltage in volts, current in amperes, energy in picojoules where a
name says so, phase in UI. Every function raises MeasurementError (or RawFileError for the
run's files) rather than return a figure from input it cannot trust.
"""

from typing import NamedTuple

import numpy as np

from .raw import RawFileError, check_end, read_raw, require  # noqa: F401  (re-exported)


class MeasurementError(ValueError):
    """Input from which a measurement cannot give a trustworthy figure."""


# edges and sampling of digital nets


def crossings(t, v, level, hysteresis, direction="rising"):
    """Times (s) at which v crosses level, each edge counted once.

    An edge is a passage from below level - hysteresis to above level + hysteresis (rising) or
    back (falling); its time is the last crossing of level inside that passage, interpolated
    linearly between the two samples around it. direction: 'rising', 'falling' or 'both'.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and waveform must be 1-D arrays of the same length")
    state = np.where(v > level + hysteresis, 1, np.where(v < level - hysteresis, -1, 0))
    known = np.flatnonzero(state)
    if known.size < 2:
        return np.empty(0)
    change = np.flatnonzero(np.diff(state[known]) != 0)
    times = []
    for c in change:
        i0, i1 = known[c], known[c + 1]  # last sample on the old side, first on the new
        rising = state[i1] > 0
        if direction == "rising" and not rising or direction == "falling" and rising:
            continue
        seg = v[i0:i1 + 1] - level
        # last sample at or before the crossing: the last one still on the old side of level
        old_side = seg <= 0 if rising else seg >= 0
        j = i0 + np.flatnonzero(old_side)[-1]
        v0, v1 = v[j] - level, v[j + 1] - level
        times.append(t[j] + (t[j + 1] - t[j]) * v0 / (v0 - v1))
    return np.asarray(times)


def sample_levels(t, nets, instants, vdd, band=0.2):
    """Logic levels (0/1) of each net at each instant, threshold vdd/2.

    nets: sequence of waveforms (V), one per net. band: a sampled value within vdd/2 +- band*vdd
    is undefined. Raises when a net never leaves that band (a floating or undefined net) or
    when any sample falls inside it (sampled during a transition: move the sampling instant).
    Returns an int8 array (n_instants x n_nets).
    """
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    lo, hi = vdd * (0.5 - band), vdd * (0.5 + band)
    out = np.empty((instants.size, len(nets)), dtype=np.int8)
    for n, v in enumerate(nets):
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasurementError(f"net {n}: waveform length {v.shape} differs from time "
                                   f"{t.shape}")
        if np.all((v > lo) & (v < hi)):
            raise MeasurementError(f"net {n} never leaves the mid-rail band {lo:.3f}..{hi:.3f} V "
                                   "(undefined net)")
        x = np.interp(instants, t, v)
        mid = np.flatnonzero((x > lo) & (x < hi))
        if mid.size:
            raise MeasurementError(f"net {n}: {mid.size} sample(s) inside the mid-rail band, the "
                                   f"first at {instants[mid[0]]:.6g} s ({x[mid[0]]:.3f} V): "
                                   "sampled during a transition")
        out[:, n] = x > vdd / 2
    return out


def sample_words(t, ck, bits_v, vdd, delay, t_start=None, t_stop=None):
    """Words of the nets bits_v sampled at each rising 50 % crossing of ck plus delay (s).

    bits_v: waveforms of the word's nets, bit 0 first (d0..d7). Only edges with
    t_start <= edge < t_stop are used (default: the whole run); an instant past the run's end
    is dropped. With delay longer than the nets' clock-to-output time, word w holds what
    edge w launched. Returns (words, edges): words is int8 (n_words x n_bits), edges the
    clock edges (s) that made them. Raises on no clock edges and on undefined nets or samples.
    """
    edges = crossings(t, ck, vdd / 2, 0.2 * vdd, "rising")
    if t_start is not None:
        edges = edges[edges >= t_start]
    if t_stop is not None:
        edges = edges[edges < t_stop]
    edges = edges[edges + delay <= t[-1]]
    if edges.size == 0:
        raise MeasurementError("no rising clock edges (the clock never crossed vdd/2 with a "
                               "full swing in the span)")
    return sample_levels(t, bits_v, edges + delay, vdd), edges


def words_to_bits(words):
    """Bit stream in time order from words (n_words x n_bits), bit 0 of a word first."""
    words = np.asarray(words)
    if words.ndim != 2 or words.size == 0:
        raise MeasurementError("words must be a non-empty 2-D array (n_words x n_bits)")
    if not np.all((words == 0) | (words == 1)):
        raise MeasurementError("words hold values other than 0 and 1")
    return words.reshape(-1).astype(np.int8)


# bit comparison


class Comparison(NamedTuple):
    errors: int   # bits that differ from the aligned pattern
    bits: int     # bits compared
    offset: int   # rx[k] is compared with tx_period_bits[(k + offset) % period]


def compare_bits(rx, tx_period_bits, max_error_fraction=0.25):
    """Recovered bits against a periodic pattern (PRBS7: period 127), at the best latency.

    Tries every offset modulo the period and keeps the one with the fewest errors (the first
    such offset). There is no polarity search: an inverted stream counts as errors, which for
    an m-sequence is about half the bits at every offset. Raises MeasurementError when the
    stream is constant (all zero or all one), shorter than one period (the alignment would be
    ambiguous), or when even the best offset has more than max_error_fraction of the bits in
    error ('no alignment': the stream is not the pattern).
    """
    rx = np.asarray(rx).astype(np.int64).ravel()
    tx = np.asarray(tx_period_bits).astype(np.int64).ravel()
    period = tx.size
    for name, b in (("received", rx), ("pattern", tx)):
        if b.size and not np.all((b == 0) | (b == 1)):
            raise MeasurementError(f"{name} bits hold values other than 0 and 1")
    if period < 2 or np.all(tx == tx[0]):
        raise MeasurementError("the pattern is constant or empty")
    if rx.size < period:
        raise MeasurementError(f"{rx.size} received bits: fewer than one pattern period "
                               f"({period}), alignment would be ambiguous")
    if np.all(rx == rx[0]):
        raise MeasurementError(f"received stream is constant (all {rx[0]}): no data")
    k = np.arange(rx.size)
    expected = tx[(k[None, :] + np.arange(period)[:, None]) % period]
    errors = np.count_nonzero(expected != rx[None, :], axis=1)
    offset = int(np.argmin(errors))
    if errors[offset] > max_error_fraction * rx.size:
        raise MeasurementError(f"no alignment: the best offset ({offset}) has {errors[offset]} "
                               f"errors in {rx.size} bits (> {max_error_fraction:.0%})")
    return Comparison(int(errors[offset]), int(rx.size), offset)


# eye


class Eye(NamedTuple):
    height: float        # max over phase of (min of ones - max of zeros); < 0 when closed
    width: float         # UI: longest run of phase where every one > 0 and every zero < 0
    phase: float         # UI: phase of the greatest height within the bit window
    delay: float         # start of bit 0's window (s for eye(); UI from sample 0 for pulses)
    phases: np.ndarray   # UI: the phase grid of the fold
    heights: np.ndarray  # height at each phase of the grid


def _longest_run(mask, circular):
    """(start, length) of the longest run of True in mask; a run may wrap if circular."""
    mask = np.asarray(mask, dtype=bool)
    if mask.all():
        return 0, mask.size
    if not mask.any():
        return 0, 0
    first = int(np.flatnonzero(~mask)[0]) + 1 if circular else 0
    scan = np.roll(mask, -first)  # a wrapped run is seen whole after a False
    best_start = best = run = 0
    for i, m in enumerate(scan):
        run = run + 1 if m else 0
        if run > best:
            best, best_start = run, i - run + 1
    return (best_start + first) % mask.size, best


def _run_centre(mask, circular=True):
    """Index at the middle of the longest run of True in mask."""
    start, length = _longest_run(mask, circular)
    return (start + (length - 1) // 2) % mask.size


def _best_phase(heights):
    """Index of the greatest height; on a flat top, the middle of the tied run."""
    top = heights.max()
    return _run_centre(heights >= top - 1e-9 * max(abs(top), 1e-30))


def _fold(samples, bits):
    """Inner eye of samples (n_bits x n_phases) over bits: (heights, open mask)."""
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    low_one = ones.min(axis=0)
    high_zero = zeros.max(axis=0)
    return low_one - high_zero, (low_one > 0) & (high_zero < 0)


def _check_bits(bits):
    bits = np.asarray(bits).astype(np.int64).ravel()
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits hold values other than 0 and 1")
    if bits.size < 2 or np.all(bits == bits[0]):
        raise MeasurementError("the bits need both ones and zeros to make an eye")
    return bits


def eye(t, v, bits_tx, ui, t_first, delay=None, delay_range=(0.0, 4e-9), grid=64):
    """Inner eye of a differential waveform over a known transmitted bit stream.

    t, v: time (s) and differential waveform (e.g. v(sp) - v(sn), V) at the sampler inputs.
    bits_tx: the transmitted bits measured (the compared bits); bit k left the driver over
    [t_first + k*ui, t_first + (k+1)*ui) and reaches the samplers over
    [t_first + k*ui + delay, ...).
    delay: the channel's delay (bulk plus latency of the front end, s); when None it is found
    by correlating v with the ideal NRZ of the bits (+1/-1) over delay_range, on a grid of
    ui/grid: the delay whose bit windows hold the most signal of the right sign (the range
    must be shorter than the pattern's period, 9.92 ns for PRBS7, or the delay is found only
    modulo that period). The window is then moved, in steps of ui/grid and at most four
    times, until the middle of the longest open run of phases (the best phase when the eye
    is closed) sits at its centre (phase 0.5), so that no bit is folded across its own eye;
    the returned delay is that of the centred window, also when a delay was given.
    The fold samples v (linear interpolation) at t_first + delay + (k + j/grid)*ui for every
    bit k and phase j. Height = max over j of (min over ones - max over zeros), in v's units;
    width = the longest circular run of phases where every one is > 0 and every zero < 0
    (threshold 0 V differential), in UI. Only the given bits enter the eye.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = _check_bits(bits_tx)
    n = bits.size
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("time and waveform must be 1-D arrays of the same length")
    step = ui / grid
    span = n * ui
    if delay is None:
        d_lo = max(delay_range[0], t[0] - t_first)
        d_hi = min(delay_range[1], t[-1] - t_first - span - step)
        if d_hi < d_lo:
            raise MeasurementError(f"waveform ({t[0]:.4g}..{t[-1]:.4g} s) too short for {n} "
                                   f"bits from {t_first:.4g} s with a delay in {delay_range} s")
        delay = d_lo + step * _best_shift(t, v, bits, grid, t_first + d_lo,
                                          int(np.floor((d_hi - d_lo) / step)), step)
    result, is_open = _eye_at(t, v, bits, ui, t_first, delay, grid)
    for _ in range(4):  # centre the window on the eye, so that no bit folds across its own
        centre = _run_centre(is_open) if is_open.any() else _best_phase(result.heights)
        move = centre - grid // 2
        if move == 0 or not (t[0] <= t_first + delay + move * step
                             and t_first + delay + move * step + span <= t[-1]):
            break
        delay += move * step
        result, is_open = _eye_at(t, v, bits, ui, t_first, delay, grid)
    return result


def _best_shift(t, v, bits, grid, t0, n_shifts, step):
    """Index m in 0..n_shifts maximising sum_k s_k * mean of v over bit k's window at t0+m*step."""
    n = bits.size
    sign = np.repeat(2.0 * bits - 1.0, grid)           # ideal NRZ, grid samples a bit
    tt = t0 + (np.arange(n * grid + n_shifts) + 0.5) * step
    x = np.interp(tt, t, v)                           # v at the centre of each sub-step
    size = 1 << int(np.ceil(np.log2(x.size + sign.size)))
    corr = np.fft.irfft(np.fft.rfft(x, size) * np.conj(np.fft.rfft(sign, size)), size)
    return int(np.argmax(corr[:n_shifts + 1]))


def _eye_at(t, v, bits, ui, t_first, delay, grid):
    n = bits.size
    phases = np.arange(grid) / grid
    tt = t_first + delay + (np.arange(n)[:, None] + phases[None, :]) * ui
    if tt[0, 0] < t[0] or tt[-1, -1] > t[-1]:
        raise MeasurementError(f"bits span {tt[0, 0]:.4g}..{tt[-1, -1]:.4g} s, outside the "
                               f"waveform {t[0]:.4g}..{t[-1]:.4g} s")
    heights, is_open = _fold(np.interp(tt, t, v), bits)
    j = _best_phase(heights)
    return Eye(float(heights[j]), _longest_run(is_open, True)[1] / grid, float(phases[j]),
               float(delay), phases, heights), is_open


def pattern_wave(pulse, ui_samples, bits, periodic=True, limiter=None):
    """The waveform of the bits (0/1) made from a sampled pulse response, one sample a
    1/ui_samples UI, bit k starting at sample k * ui_samples: v = L(sum_k s_k pulse(t - kT)).
    periodic: the bits are one period of a repeating pattern (the pulse wrapped onto it), else
    a stream from rest. limiter: None or a function applied to the whole sum."""
    p = np.asarray(pulse, dtype=float).ravel()
    bits = _check_bits(bits)
    m = int(ui_samples)
    if m < 2 or p.size < m:
        raise MeasurementError("the pulse needs at least one UI of at least 2 samples")
    if not np.all(np.isfinite(p)):
        raise MeasurementError("the pulse holds a non-finite sample")
    length = bits.size * m
    drive = np.zeros(length)
    drive[::m] = 2.0 * bits - 1.0                     # one impulse per bit, at its start
    if periodic:
        wrapped = np.zeros(((p.size + length - 1) // length) * length)
        wrapped[:p.size] = p
        wrapped = wrapped.reshape(-1, length).sum(axis=0)
        wave = np.fft.irfft(np.fft.rfft(drive) * np.fft.rfft(wrapped), length)
    else:
        wave = np.convolve(drive, p)[:length]
    if limiter is not None:
        wave = np.asarray(limiter(wave), dtype=float)
    return wave


def pattern_eye_from_pulse(pulse, ui_samples, bits, periodic=True, limiter=None):
    """Inner eye of the pattern bits made from a sampled pulse response (the model's eye).

    pulse: response to one bit of amplitude +a (one UI long, zero elsewhere), ui_samples
    samples a UI; the NRZ of levels +-a then gives v = sum_k s_k * pulse(t - k*UI), s = 2b - 1.
    periodic: the bits are one period of a repeating pattern (steady state, circular), else a
    one-shot stream that starts from rest. limiter: None (linear), or a function applied to
    the whole waveform v (the front end's large-signal limit, frontend_dc.Limiter). The bit
    window starts centred on the pulse's peak and is moved until the open run of phases sits
    at its centre, then folded as in eye(); height in the pulse's units, width in UI
    (circular run), delay = start of the window in UI from the pulse's first sample.
    """
    p = np.asarray(pulse, dtype=float).ravel()
    bits = _check_bits(bits)
    m = int(ui_samples)
    n = bits.size
    length = n * m
    wave = pattern_wave(p, m, bits, periodic, limiter)

    def fold_at(start):
        idx = start + np.arange(n)[:, None] * m + np.arange(m)[None, :]
        if periodic:
            return wave[idx % length], bits
        keep = (idx[:, 0] >= 0) & (idx[:, -1] < length)
        return wave[idx[keep]], _check_bits(bits[keep])

    # The window starts centred on the main cursor, then moves (at most four times, as in
    # eye()) until the middle of the open run of phases sits at its centre: on a flat-topped
    # pulse the first maximum is the plateau's edge, not the eye's centre.
    start = int(np.argmax(p)) - m // 2
    for _ in range(4):
        samples, kept = fold_at(start)
        heights, is_open = _fold(samples, kept)
        centre = _run_centre(is_open) if is_open.any() else _best_phase(heights)
        move = centre - m // 2
        if move == 0:
            break
        start += move
    samples, kept = fold_at(start)
    heights, is_open = _fold(samples, kept)
    j = _best_phase(heights)
    phases = np.arange(m) / m
    return Eye(float(heights[j]), _longest_run(is_open, True)[1] / m, float(phases[j]),
               start / m, phases, heights)


def peak_distortion_eye(pulse, samples_per_ui, limiter=None):
    """Worst-case (peak-distortion) eye of a sampled pulse response, over the whole pulse.

    For each phase j of the UI centred on the pulse's peak, the cursor is c = pulse[i0 + j] and
    the inter-symbol terms are pulse[i0 + j + k*M] for every k != 0 of the pulse (no cut: the
    whole window handed in, so a long tail counts in full); the worst one is c - sum|ISI| and
    the worst zero -(c - sum|ISI|), so height(j) = 2 (c - sum|ISI|) in the pulse's units.
    limiter: None (linear), or an odd, rising function applied after the pulse's sum (the
    front end's large-signal limit); the worst levels then map through it, so
    height(j) = 2 limiter(c - sum|ISI|).
    Width = the longest (linear) run of phases with height > 0, in UI; a run does not wrap,
    since past the window's ends the cursor would be another bit.
    """
    p = np.asarray(pulse, dtype=float).ravel()
    m = int(samples_per_ui)
    if m < 2 or p.size < m:
        raise MeasurementError("the pulse needs at least one UI of at least 2 samples")
    if not np.all(np.isfinite(p)):
        raise MeasurementError("the pulse holds a non-finite sample")
    i0 = int(np.argmax(p)) - m // 2                   # phase 0 of the window
    worst = np.empty(m)
    for j in range(m):
        i = i0 + j
        cursor = p[i] if 0 <= i < p.size else 0.0
        same_phase = p[i % m::m]                      # cursor and every ISI term of phase j
        isi = np.abs(same_phase).sum() - abs(cursor)
        worst[j] = cursor - isi
    heights = 2.0 * (worst if limiter is None else np.asarray(limiter(worst), dtype=float))
    j = _best_phase(heights)
    phases = np.arange(m) / m
    return Eye(float(heights[j]), _longest_run(heights > 0, False)[1] / m, float(phases[j]),
               i0 / m, phases, heights)


# averages over a span


def _integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated linearly."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasurementError("time and waveform must be 1-D arrays of the same length")
    if not t1 > t0:
        raise MeasurementError(f"empty span: t1 ({t1:.6g} s) must exceed t0 ({t0:.6g} s)")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(f"span {t0:.6g}..{t1:.6g} s lies outside the run "
                               f"{t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean_differential(t, v, t0, t1):
    """Time average (V) of the differential waveform v (e.g. v(sp) - v(sn)) over [t0, t1]."""
    return _integral(t, v, t0, t1) / (t1 - t0)


def supply_energy(t, i_supply, vdd, t0, t1, current_sign=-1.0):
    """Energy (J) that a supply delivers over [t0, t1].

    i_supply: current of the supply's voltage source (A) as ngspice gives it: positive into
    the source's + terminal, so negative while the source delivers power; current_sign = -1
    turns it into the delivered current (use +1 for a current already counted as delivered,
    such as that of a 0 V source from the supply's node to a block's pin). vdd: the supply's
    voltage, a number or a waveform on t (V). E = integral of vdd * current_sign * i over
    [t0, t1]. Raises on a current not sampled on t or not finite, and when the net energy is
    not positive (a source that absorbs power: a wrong vector or sign).
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    if current.shape != t.shape:
        raise MeasurementError(f"the supply current has shape {current.shape}, the run's time "
                               f"{t.shape}")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("the supply current holds a non-finite sample")
    power = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) * current_sign * current
    energy = _integral(t, power, t0, t1)
    if not energy > 0:
        raise MeasurementError(f"the supply absorbed {-energy:.4g} J over the span: not a "
                               "supply's current, or its sign is reversed")
    return energy


def energy_pj_per_bit(t, i_supply, vdd, t0, t1, bits, current_sign=-1.0):
    """Supply energy over [t0, t1] (supply_energy) divided by the bits carried then, in pJ a
    bit. Raises as supply_energy does, and when bits is not positive."""
    if not bits > 0:
        raise MeasurementError(f"bits must be positive, got {bits}")
    return supply_energy(t, i_supply, vdd, t0, t1, current_sign) / bits * 1e12


class DomainPower(NamedTuple):
    power_mw: dict            # mean power of each domain over the span
    energy_pj_per_bit: dict   # energy of each domain over the span, a bit
    total_mw: float           # the same from the supply that feeds every domain
    total_pj_per_bit: float
    sum_error: float          # (sum of the domains - total) / total


def power_by_domain(t, domains, i_total, vdd, t0, t1, bits, tolerance=0.01,
                    domain_sign=1.0, total_sign=-1.0):
    """Each supply domain's mean power and energy a bit over [t0, t1], against the total.

    domains: {name: current (A)} of each domain's own feed, counted with domain_sign as
    supply_energy counts current_sign (+1 for a 0 V source from the supply's node to the
    domain's pin); i_total: the current of the source that feeds them all, with total_sign.
    Raises when no domain is given, when a domain's current is missing, garbled or absorbs
    power, when bits is not positive, and when the domains' sum differs from the total by more
    than tolerance (a fraction of the total): a domain left out, or fed from elsewhere.
    """
    if not domains:
        raise MeasurementError("no supply domain given")
    if not bits > 0:
        raise MeasurementError(f"bits must be positive, got {bits}")
    span = t1 - t0
    energy = {}
    for name, current in domains.items():
        if current is None:
            raise MeasurementError(f"domain {name}: no current")
        try:
            energy[name] = supply_energy(t, current, vdd, t0, t1, domain_sign)
        except MeasurementError as exc:
            raise MeasurementError(f"domain {name}: {exc}") from None
    total = supply_energy(t, i_total, vdd, t0, t1, total_sign)
    error = (sum(energy.values()) - total) / total
    if not abs(error) <= tolerance:
        parts = ", ".join(f"{name} {e / span * 1e3:.4g}" for name, e in energy.items())
        raise MeasurementError(f"the domains ({parts} mW) sum to {error:+.2%} of the total "
                               f"({total / span * 1e3:.4g} mW), beyond {tolerance:.0%}")
    return DomainPower({name: e / span * 1e3 for name, e in energy.items()},
                       {name: e / bits * 1e12 for name, e in energy.items()},
                       total / span * 1e3, total / bits * 1e12, error)


# loop updates and phase


def update_times(t, upd, vdd):
    """Times (s) of the loop's updates: every toggle (either edge) of upd."""
    times = crossings(t, upd, vdd / 2, 0.2 * vdd, "both")
    if times.size == 0:
        raise MeasurementError("upd never toggles: the loop made no update")
    return times


def update_votes(t, upd, vote_up, vote_dn, vdd, delay=None):
    """Vote of each update, +1 (up), -1 (down) or 0, and the update times.

    upd toggles once an update; vote_up and vote_dn hold the update's vote as levels. UP means
    the clock is late. The levels are read delay (s) after each toggle of upd; by default half
    the median interval between updates. Raises when an update shows up and down together.
    """
    times = update_times(t, upd, vdd)
    if delay is None:
        if times.size < 2:
            raise MeasurementError("one update only: give the sampling delay")
        delay = 0.5 * float(np.median(np.diff(times)))
    times = times[times + delay <= t[-1]]
    levels = sample_levels(t, [vote_up, vote_dn], times + delay, vdd)
    both = np.flatnonzero(levels[:, 0] & levels[:, 1])
    if both.size:
        raise MeasurementError(f"{both.size} update(s) vote up and down at once, the first at "
                               f"{times[both[0]]:.6g} s")
    return levels[:, 0].astype(int) - levels[:, 1].astype(int), times


def sample_codes(t, bit_nets, instants, vdd):
    """Integer codes of a bus (bit_nets LSB first, e.g. fine0..fine7) at each instant."""
    levels = sample_levels(t, bit_nets, instants, vdd).astype(np.int64)
    return levels @ (1 << np.arange(len(bit_nets)))


# recovered clock phase and loop latency


class ClockPhase(NamedTuple):
    pkpk: float          # UI: peak-to-peak of the phase with its linear trend removed
    drift: float         # UI: the trend's move over the span; > 0 when the edges fall behind
    phase: np.ndarray    # UI: each edge's phase with the trend removed


def clock_phase(edges, period, ui):
    """Phase of a recovered clock from its rising edge times over a span.

    phase_k = (edges_k - edges_0 - k * period) / ui against the nominal period (the bench's
    data rate); the least-squares line through phase_k is the drift (a frequency error, or a
    slip when it reaches a UI), and what is left is the loop's phase swing. Raises on fewer than
    three edges, or on edges that are not one nominal period apart within half a period (a
    missed or doubled edge).
    """
    raw_phase = edge_phase(edges, period, ui)
    k = np.arange(raw_phase.size)
    slope, icpt = np.polyfit(k, raw_phase, 1)
    rest = raw_phase - (slope * k + icpt)
    return ClockPhase(float(rest.max() - rest.min()), float(slope * (raw_phase.size - 1)), rest)


def edge_phase(edges, period, ui):
    """(edges_k - edges_0 - k * period) / ui: each rising edge's phase (UI) against the first
    edge and the nominal period, > 0 where the edges fall behind. Raises on fewer than three
    edges, or on edges that are not one nominal period apart within half a period (a missed or
    doubled edge)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError("a clock phase needs at least 3 edges")
    if not (period > 0 and ui > 0):
        raise MeasurementError("period and ui must be positive")
    gaps = np.diff(edges)
    bad = np.flatnonzero(np.abs(gaps - period) > 0.5 * period)
    if bad.size:
        raise MeasurementError(f"edge {bad[0] + 1} lies {gaps[bad[0]]:.4g} s after the one "
                               f"before it, not one period ({period:.4g} s): edges missing")
    return (edges - edges[0] - np.arange(edges.size) * period) / ui


def settled_start(phase, starts, span, band):
    """The first of the candidate starts from which a recovered clock's phase has settled.

    phase: the clock's phase at each edge (UI, against any fixed reference); starts: the first
    edge of each candidate start, ascending; span: the edges judged from a start. A start is
    settled when, over its span, the phase with the span's least-squares line (its drift)
    removed lies within +-band UI at every edge. Returns the index into starts of the first
    settled one. Raises when none is settled, on a span that runs past the phase, or on a
    phase that is not finite.
    """
    phase = np.asarray(phase, dtype=float)
    starts = np.asarray(starts)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise MeasurementError("the phase must be a finite 1-D sequence")
    if starts.ndim != 1 or starts.size == 0 or not np.issubdtype(starts.dtype, np.integer):
        raise MeasurementError("settling needs one or more whole-edge starts")
    if np.any(np.diff(starts) < 0) or starts[0] < 0:
        raise MeasurementError("the starts must be ascending and not negative")
    if span < 3 or not band > 0:
        raise MeasurementError("settling needs a span of 3 or more edges and a positive band")
    if starts[-1] + span > phase.size:
        raise MeasurementError(f"the span from edge {starts[-1]} runs past the "
                               f"{phase.size} edges measured")
    k = np.arange(span)
    worst = []
    for n, first in enumerate(starts):
        seg = phase[first:first + span]
        slope, icpt = np.polyfit(k, seg, 1)
        worst.append(float(np.max(np.abs(seg - (slope * k + icpt)))))
        if worst[-1] <= band:
            return n
    raise MeasurementError(f"the phase has not settled within +-{band:g} UI from any of "
                           f"{starts.size} starts (least excursion {min(worst):.3f} UI)")


def best_lag(reference, delayed, max_lag):
    """Lag L in 0..max_lag at which delayed[k + L] matches reference[k] on the most places.

    reference, delayed: 1-D integer sequences in the same time order (delayed holds the same
    symbols L places later). Returns (L, fraction of the compared places that match). Raises
    when a lag leaves fewer than 8 places to compare, or on a tie between two lags (the
    sequences do not fix the lag).
    """
    a = np.asarray(reference).ravel()
    b = np.asarray(delayed).ravel()
    if max_lag < 0 or min(a.size, b.size - max_lag) < 8:
        raise MeasurementError(f"sequences of {a.size} and {b.size} symbols are too short for "
                               f"lags up to {max_lag}")
    scores = []
    for lag in range(max_lag + 1):
        n = min(a.size, b.size - lag)
        scores.append(np.count_nonzero(a[:n] == b[lag:lag + n]) / n)
    scores = np.asarray(scores)
    order = np.argsort(scores)[::-1]
    if scores.size > 1 and scores[order[0]] == scores[order[1]]:
        raise MeasurementError(f"lags {order[0]} and {order[1]} match equally well "
                               f"({scores[order[0]]:.3f})")
    return int(order[0]), float(scores[order[0]])


def pair_votes(up_words, dn_words, first):
    """Votes of consecutive word pairs (first + 2q, first + 2q + 1), as the logic makes them:
    +1 where the pair holds more UP than DN bits, -1 where fewer, 0 on a tie."""
    up = np.asarray(up_words, dtype=int)
    dn = np.asarray(dn_words, dtype=int)
    if up.shape != dn.shape or up.ndim != 2:
        raise MeasurementError("up and dn words must be 2-D arrays of one shape")
    if first not in (0, 1):
        raise MeasurementError("first must be 0 or 1")
    n = (up.shape[0] - first) // 2
    net = up.sum(axis=1) - dn.sum(axis=1)
    pair = net[first:first + 2 * n:2] + net[first + 1:first + 2 * n:2]
    return np.sign(pair).astype(int)


def decimated_updn(words, m):
    """The UP and DN bits that the logic derives from the data words at m > 1 (n_words x
    8 / m each): centre j of a word is D<m j>, the boundary before it D<m j - m / 2> and the
    centre before that D<m j - m>, the previous word's samplers where the index is negative
    (zeros ahead of the first word). UP is a transition from the centre before to the boundary,
    DN one from the boundary to the centre."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] == 0:
        raise MeasurementError("data words must be a non-empty n_words x 8 array")
    if not np.all((words == 0) | (words == 1)):
        raise MeasurementError("data words hold values other than 0 and 1")
    if m not in (2, 4, 8):
        raise MeasurementError(f"m = {m}: 2, 4 or 8 expected")
    x = np.hstack([np.vstack([np.zeros((1, 8), dtype=words.dtype), words[:-1]]), words])
    centre = 8 + m * np.arange(8 // m)
    before, boundary = centre - m, centre - m // 2
    up = (x[:, before] ^ x[:, boundary]).astype(int)
    dn = (x[:, boundary] ^ x[:, centre]).astype(int)
    return up, dn


def first_change_after(t_events, starts, window):
    """For each start time, the earliest event time in [start, start + window); NaN if none."""
    ev = np.sort(np.asarray(t_events, dtype=float))
    out = np.full(len(starts), np.nan)
    for i, s in enumerate(np.asarray(starts, dtype=float)):
        j = np.searchsorted(ev, s, side="left")
        if j < ev.size and ev[j] < s + window:
            out[i] = ev[j]
    return out


def regeneration_tau(t, dv, start=1e-4, stop=0.1):
    """A latch's fastest regeneration time constant (s) from its differential output dv.

    For each level a from start up by factors of 10^(1/4) while 10a <= stop, the time that |dv|
    takes to grow from a to 10a, over ln 10; the least of these. Each level's time is the last
    upward crossing of that level before |dv| first reaches stop. Raises when |dv| never
    reaches stop (the latch did not decide) or on input of the wrong shape.
    """
    t = np.asarray(t, dtype=float)
    v = np.abs(np.asarray(dv, dtype=float))
    if t.shape != v.shape or t.ndim != 1 or t.size < 3:
        raise MeasurementError("time and waveform must be 1-D arrays of the same length")
    if not 0 < start < stop / 10:
        raise MeasurementError("need 0 < start < stop / 10")
    top = np.flatnonzero(v >= stop)
    if top.size == 0:
        raise MeasurementError(f"|dv| never reaches {stop:g} V: the latch did not decide")
    end = top[0]

    def reach(level):
        below = np.flatnonzero(v[:end + 1] < level)
        if below.size == 0:
            raise MeasurementError(f"|dv| starts above {level:g} V")
        i = below[-1]
        return t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])

    taus = []
    level = start
    while level * 10 <= stop * (1 + 1e-9):
        taus.append((reach(level * 10) - reach(level)) / np.log(10))
        level *= 10 ** 0.25
    return float(min(taus))


def flip_point(decide, early, late, resolution):
    """The instant between early and late (s) at which decide(t) changes its answer, by
    bisection down to resolution; decide must answer differently at the two ends."""
    if not late > early or not resolution > 0:
        raise MeasurementError("flip_point needs early < late and a positive resolution")
    at_early, at_late = bool(decide(early)), bool(decide(late))
    if at_early == at_late:
        raise MeasurementError(f"the decision is {at_early} at both ends "
                               f"({early:.4g} s, {late:.4g} s): no flip between them")
    while late - early > resolution:
        mid = 0.5 * (early + late)
        if bool(decide(mid)) == at_early:
            early = mid
        else:
            late = mid
    return 0.5 * (early + late)


def alignment_shift(instants, t_first, delay, ui):
    """Delay (s, in [0, ui)) to add to a bit stream's start so that its bit centres at the
    samplers, t_first + shift + delay + (k + 0.5) * ui, fall on the given decision instants:
    the circular mean of the instants' offsets from the unshifted centres, modulo ui. Raises on
    no instants, a non-finite one, or instants spread over the UI (mean vector under 0.5)."""
    x = np.asarray(instants, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise MeasurementError("alignment needs one or more finite decision instants")
    if not ui > 0:
        raise MeasurementError("ui must be positive")
    turn = np.exp(2j * np.pi * (x - t_first - delay - 0.5 * ui) / ui)
    mean = turn.mean()
    if abs(mean) < 0.5:
        raise MeasurementError(f"decision instants spread over the UI (mean vector "
                               f"{abs(mean):.2f})")
    frac = (np.angle(mean) / (2 * np.pi)) % 1.0
    return 0.0 if frac > 1.0 - 1e-9 else float(frac * ui)

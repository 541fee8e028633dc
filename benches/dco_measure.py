"""Figures of the clock ring from measured frequencies and edge times (dco and dco_mc benches).

Every function raises ValueError on a missing, non-finite or inconsistent input, so that a bench
never prints a figure it could not measure.
"""

import math

F_TARGET = 1.6e9
N_FINE = 512
FINE_MID = 256
BAND_CHOICE_PCT = 0.2    # % of f: one count of fcal's band choice
N_PHASES = 16


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not a finite number: {value}")
    return value


def _table(freq_by_code, what):
    """Codes in rising order and their frequencies; at least two, all finite and positive."""
    if len(freq_by_code) < 2:
        raise ValueError(f"{what}: fewer than two codes measured")
    codes = sorted(int(c) for c in freq_by_code)
    freqs = [_finite(freq_by_code[c], f"{what} at code {c}") for c in codes]
    if min(freqs) <= 0:
        raise ValueError(f"{what}: a frequency is not positive")
    return codes, freqs


def fine_code_at(freq_by_fine, target=F_TARGET):
    """The fine code (a real number) at which the frequency reaches target: the first crossing
    of the straight lines between the measured codes. The sweep must rise from its first code to
    its last. A target beyond the sweep is placed outside the codes by the sweep's mean step per
    code, so that the spare reads negative."""
    codes, freqs = _table(freq_by_fine, "fine sweep")
    target = _finite(target, "target")
    mean = (freqs[-1] - freqs[0]) / (codes[-1] - codes[0])
    if not mean > 0:
        raise ValueError("fine sweep: the frequency does not rise from the first code to the last")
    if target < freqs[0]:
        return codes[0] + (target - freqs[0]) / mean
    if target > freqs[-1]:
        return codes[-1] + (target - freqs[-1]) / mean
    for c0, c1, f0, f1 in zip(codes, codes[1:], freqs, freqs[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return c0 + (c1 - c0) * (target - f0) / (f1 - f0)
    return float(codes[[f == target for f in freqs].index(True)])


RISE_SHARE = 0.25        # a segment rises when its step is this share of the steepest one


def fine_spare_pct(code, n_fine=N_FINE, span=None):
    """Distance of the fine code from the nearer end of span (the codes over which the fine line
    rises, rising_span; 0 .. n_fine - 1 when not given), in % of n_fine; negative when the code
    lies outside it (the target is out of the band's reach)."""
    code = _finite(code, "fine code")
    low, high = (0, n_fine - 1) if span is None else span
    return 100.0 * min(code - low, high - code) / n_fine


def rising_span(freq_by_fine, code):
    """The codes about code over which the measured fine line rises: the run of neighbouring
    segments of the sweep, each rising by at least RISE_SHARE of the steepest segment's step per
    code, that holds code. A DAC that lost bits steps back or stands still between the codes
    measured, and a loop cannot follow the frequency across such a segment. Where code lies in
    no rising segment (outside the sweep or on a flat one), the whole sweep."""
    codes, freqs = _table(freq_by_fine, "fine sweep")
    code = _finite(code, "fine code")
    steps = [(f1 - f0) / (c1 - c0) for c0, c1, f0, f1 in zip(codes, codes[1:], freqs, freqs[1:])]
    if not max(steps) > 0:
        raise ValueError("fine sweep: no segment rises")
    rising = [s >= RISE_SHARE * max(steps) for s in steps]
    inside = [k for k in range(len(steps)) if codes[k] <= code <= codes[k + 1] and rising[k]]
    if not inside:
        return codes[0], codes[-1]
    first = last = inside[0]
    while first > 0 and rising[first - 1]:
        first -= 1
    while last + 1 < len(steps) and rising[last + 1]:
        last += 1
    return codes[first], codes[last + 1]


def temp_spare(code_own, code_other, band_step_pct, lsb_hz, target=F_TARGET, n_fine=N_FINE,
               band_choice_pct=BAND_CHOICE_PCT, span=None):
    """The fine spare left at the other end of the temperature range after training.

    code_own is the 1.6 GHz code at the corner's own temperature and code_other the code at the
    other end of 0..85 C, both at the band that fcal keeps; their difference is the drift. The
    locked code is placed at mid - P and at mid + P, P = (B / 2 + band_choice_pct) % of target
    in codes of lsb_hz, B the step between the two bands that fcal compares (band_step_pct);
    each placement moves by the drift. Returns a dict: drift (codes), placement (P, codes),
    low and high (the moved codes), spare_low and spare_high (fine_spare_pct of each within
    span) and spare, the worse of the two."""
    code_own = _finite(code_own, "fine code at the corner's temperature")
    code_other = _finite(code_other, "fine code at the other temperature")
    band_step_pct = _finite(band_step_pct, "band step")
    lsb_hz = _finite(lsb_hz, "fine LSB")
    target = _finite(target, "target")
    if band_step_pct < 0 or lsb_hz <= 0 or target <= 0:
        raise ValueError("temperature spare needs a band step >= 0, a positive LSB and target")
    mid = n_fine // 2
    drift = code_other - code_own
    placement = (band_step_pct / 2 + band_choice_pct) / 100 * target / lsb_hz
    low, high = mid - placement + drift, mid + placement + drift
    spare_low = fine_spare_pct(low, n_fine, span)
    spare_high = fine_spare_pct(high, n_fine, span)
    return {"drift": drift, "placement": placement, "low": low, "high": high,
            "spare_low": spare_low, "spare_high": spare_high,
            "spare": min(spare_low, spare_high)}


REACH_SPARE_PCT = 5.0     # % of the fine codes left at each end of the reachable range
BITS_PER_PERIOD = 8      # line rate R = 8 f / m at oversampling m


def reach_codes(n_fine=N_FINE, spare_pct=REACH_SPARE_PCT):
    """The lowest and highest whole fine codes whose fine_spare_pct is at least spare_pct:
    (26, 485) for 5 % of 512."""
    spare = _finite(spare_pct, "spare") / 100 * n_fine
    low, high = math.ceil(spare), math.floor(n_fine - 1 - spare)
    if not 0 <= low < high <= n_fine - 1:
        raise ValueError(f"no fine codes left with {spare_pct:g} % of {n_fine} to spare")
    return low, high


def reach_hz(slow_by_temp, fast_by_temp):
    """The ring's reachable range over temperatures (Hz): the highest of the slow points (band 0
    at the low reach code) and the lowest of the fast points (the top band at the high one),
    both measured at the same temperatures. Raises where the slow point lies above the fast one."""
    if not slow_by_temp or not fast_by_temp:
        raise ValueError("reach: no temperature measured")
    if set(slow_by_temp) != set(fast_by_temp):
        raise ValueError(f"reach: slow points at {sorted(slow_by_temp)} C, fast points at "
                         f"{sorted(fast_by_temp)} C")
    slow = [_finite(f, f"slow point at {t} C") for t, f in slow_by_temp.items()]
    fast = [_finite(f, f"fast point at {t} C") for t, f in fast_by_temp.items()]
    if min(slow) <= 0:
        raise ValueError("reach: a slow point is not positive")
    if not max(slow) < min(fast):
        raise ValueError(f"reach: the slowest point {max(slow) / 1e6:.2f} MHz is not below the "
                         f"fastest {min(fast) / 1e6:.2f} MHz")
    return max(slow), min(fast)


def _range(slow_hz, fast_hz):
    slow_hz = _finite(slow_hz, "slow end")
    fast_hz = _finite(fast_hz, "fast end")
    if not 0 < slow_hz < fast_hz:
        raise ValueError(f"range {slow_hz!r} .. {fast_hz!r} Hz is not a positive rising range")
    return slow_hz, fast_hz


def reach_rates_gbps(slow_hz, fast_hz, m, bits_per_period=BITS_PER_PERIOD):
    """The line rates (Gb/s) that the range slow_hz .. fast_hz covers at oversampling m."""
    slow_hz, fast_hz = _range(slow_hz, fast_hz)
    if not (isinstance(m, int) and m >= 1):
        raise ValueError(f"oversampling {m!r} is not a positive whole number")
    return bits_per_period * slow_hz / m / 1e9, bits_per_period * fast_hz / m / 1e9


def reach_margin_pct(slow_hz, fast_hz, target_hz):
    """How far target_hz lies inside the range slow_hz .. fast_hz, in % of target_hz at the
    nearer end; negative where it lies outside."""
    slow_hz, fast_hz = _range(slow_hz, fast_hz)
    target_hz = _finite(target_hz, "target")
    if not target_hz > 0:
        raise ValueError(f"target {target_hz!r} Hz is not positive")
    return 100.0 * min(1 - slow_hz / target_hz, fast_hz / target_hz - 1)


def fine_lsb_hz(freq_by_fine):
    """Mean frequency step per code over each pair of neighbouring measured codes:
    [(code_low, code_high, Hz per code), ...]."""
    codes, freqs = _table(freq_by_fine, "fine sweep")
    return [(c0, c1, (f1 - f0) / (c1 - c0))
            for c0, c1, f0, f1 in zip(codes, codes[1:], freqs, freqs[1:])]


def band_steps_pct(freq_by_band):
    """Relative steps between neighbouring bands that were both measured, in % of the lower
    frequency: [(band, band + 1, %), ...]. At least one neighbouring pair is needed."""
    codes, freqs = _table(freq_by_band, "band table")
    f = dict(zip(codes, freqs))
    steps = [(b, b + 1, 100.0 * abs(f[b + 1] - f[b]) / min(f[b], f[b + 1]))
             for b in codes if b + 1 in f]
    if not steps:
        raise ValueError("band table: no two neighbouring bands measured")
    return steps


def pushing_pct_per_mv(f_low, f_high, f_mid, dv_mv):
    """Supply pushing (% of f per mV) from frequencies at vdd - dv and vdd + dv."""
    f_low, f_high, f_mid = (_finite(x, "frequency") for x in (f_low, f_high, f_mid))
    dv_mv = _finite(dv_mv, "supply step")
    if dv_mv <= 0 or min(f_low, f_high, f_mid) <= 0:
        raise ValueError("pushing needs a positive supply step and positive frequencies")
    return 100.0 * (f_high - f_low) / (2.0 * dv_mv) / f_mid


def ring_power_mw(vdd, current):
    """The ring's power (mW) from the supply (V) and its mean current (A) drawn from it."""
    vdd = _finite(vdd, "supply")
    current = _finite(current, "ring current")
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} V is not positive")
    if not current > 0:
        raise ValueError(f"ring current {current!r} A: the ring draws no current from its supply")
    return 1e3 * vdd * current


def phase_errors_ps(rises, period, target=F_TARGET):
    """Distance of each phase from its ideal place, scaled to the target frequency.

    rises[p] is the first rising crossing of ck<p> at or after rises[0]; period is the measured
    period (s). Each phase's delay after phase 0 is scaled by (1 / target) / period, so that the
    error reads as at 1.6 GHz, and compared with p x (1 / target) / 16. Returns 16 errors in ps,
    signed (late is positive)."""
    if len(rises) != N_PHASES:
        raise ValueError(f"{len(rises)} phase edges given, {N_PHASES} expected")
    period = _finite(period, "period")
    if period <= 0:
        raise ValueError("period is not positive")
    t = [_finite(x, f"edge of phase {p}") for p, x in enumerate(rises)]
    scale = (1.0 / target) / period
    errors = []
    for p, tp in enumerate(t):
        delay = tp - t[0]
        if not 0 <= delay < period:
            raise ValueError(f"phase {p} edge lies {delay * 1e12:.1f} ps after phase 0, "
                             f"outside one period ({period * 1e12:.1f} ps)")
        errors.append((delay * scale - p / target / N_PHASES) * 1e12)
    return errors


SETTLED_PERIODS = 16     # periods averaged on the settled ring
DRIFT_MAX_PS = 0.25      # ps, a phase's move between the halves: 0.7 starting, 0.12 seen settled


def settled_phase_errors_ps(ck0_rises, rises, target=F_TARGET, periods=SETTLED_PERIODS,
                            drift_max=DRIFT_MAX_PS):
    """Each phase's error averaged over successive periods of a settled ring.

    ck0_rises holds periods + 1 successive rises of ck0; rises[p] (p = 1 .. 15) holds the first
    periods rises of ck<p> at or after ck0_rises[0] (rises[0] is not read). Period n is placed by
    phase_errors_ps on its own length, ck0_rises[n + 1] - ck0_rises[n]. Returns a dict: errors
    (16 means in ps, signed), period (mean, s) and drift (the greatest change of a phase's mean
    from the first half of the periods to the second, ps). Raises when a count is wrong, an edge
    leaves its period or the drift exceeds drift_max, as on a ring still starting."""
    if periods < 2:
        raise ValueError(f"{periods} periods asked, at least 2 needed")
    if len(ck0_rises) != periods + 1:
        raise ValueError(f"{len(ck0_rises)} rises of ck0 given, {periods + 1} expected")
    if len(rises) != N_PHASES:
        raise ValueError(f"{len(rises)} phases given, {N_PHASES} expected")
    for p in range(1, N_PHASES):
        if len(rises[p]) != periods:
            raise ValueError(f"phase {p}: {len(rises[p])} rises given, {periods} expected")
    ck0 = [_finite(x, f"rise {n} of ck0") for n, x in enumerate(ck0_rises)]
    rows, lengths = [], []
    for n in range(periods):
        length = ck0[n + 1] - ck0[n]
        edges = [ck0[n]] + [rises[p][n] for p in range(1, N_PHASES)]
        try:
            rows.append(phase_errors_ps(edges, length, target))
        except ValueError as err:
            raise ValueError(f"period {n}: {err}") from None
        lengths.append(length)
    half = periods // 2
    first = [sum(row[p] for row in rows[:half]) / half for p in range(N_PHASES)]
    second = [sum(row[p] for row in rows[half:]) / (periods - half) for p in range(N_PHASES)]
    drift = max(abs(b - a) for a, b in zip(first, second))
    if drift > drift_max:
        raise ValueError(f"a phase moved {drift:.3f} ps from the first half of the periods to the "
                         f"second (at most {drift_max:g}): the ring has not settled")
    return {"errors": [sum(row[p] for row in rows) / periods for p in range(N_PHASES)],
            "period": sum(lengths) / periods, "drift": drift}


def worst_phase_error(errors_by_seed):
    """(seed, phase, |error| in ps) of the greatest |error| over seeds, each seed's errors a list
    of 16; the first seed in order and its first phase where two are equal."""
    if not errors_by_seed:
        raise ValueError("no seeds measured")
    worst = {}
    for seed, errors in errors_by_seed.items():
        if len(errors) != N_PHASES:
            raise ValueError(f"seed {seed}: {len(errors)} phase errors, {N_PHASES} expected")
        values = [abs(_finite(e, f"seed {seed} error")) for e in errors]
        phase = values.index(max(values))
        worst[seed] = (phase, values[phase])
    seed = max(sorted(worst), key=lambda s: worst[s][1])
    return seed, worst[seed][0], worst[seed][1]

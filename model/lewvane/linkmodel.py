"""First-cut link model: pulse response at the sampler inputs, and its eyes.

The eyes themselves are measured by the measure module.
"""

import numpy as np

UI = 78.125e-12            # s, 12.8 Gb/s
SAMPLES_PER_UI = 32        # the model's grid
DRIVER_VPPD = 0.8          # V, open-circuit differential peak-to-peak
EDGE = 20e-12              # s, the driver's linear edges (0 to 100 %)
WINDOW_UI = 512            # FFT window, longer than the channel's delay and tail
PRE_UI = 8                 # the returned window starts this far before the pulse's peak
N_LANE_BITS = 1016         # bits compared on the lane (8 PRBS7 periods)


def fft_grid(window_ui=WINDOW_UI, spu=SAMPLES_PER_UI, ui=UI):
    """Frequencies (Hz) of the real FFT over the window, and the time step (s)."""
    dt = ui / spu
    return np.fft.rfftfreq(window_ui * spu, dt), dt


def driver_bit(f, vppd=DRIVER_VPPD, edge=EDGE, ui=UI):
    """D(f): spectrum (V s) of one driver bit of amplitude A = vppd / 2, occupying 0 <= t < T,
    with linear edges of t_r = edge:

        D(f) = A T sinc(f T) sinc(f t_r) exp(-j pi f T)
    """
    a = vppd / 2
    return a * ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * ui)


def front_end_on(f, freqs_ac, h_ac):
    """H_fe on the FFT grid f, from the AC run (freqs_ac ascending): magnitude and unwrapped
    phase interpolated linearly in f, held below the sweep, zero above it."""
    freqs_ac = np.asarray(freqs_ac, float)
    h_ac = np.asarray(h_ac, complex)
    if freqs_ac.ndim != 1 or len(freqs_ac) < 2 or len(freqs_ac) != len(h_ac):
        raise ValueError("front-end response: frequencies and values must be equal 1-D arrays")
    if np.any(np.diff(freqs_ac) <= 0) or not np.all(np.isfinite(h_ac)):
        raise ValueError("front-end response: frequencies not ascending or values not finite")
    if np.any(h_ac == 0):
        raise ValueError("front-end response: zero magnitude, no phase to interpolate")
    mag = np.interp(f, freqs_ac, np.log(np.abs(h_ac)))
    ph = np.interp(f, freqs_ac, np.unwrap(np.angle(h_ac)))
    h = np.exp(mag + 1j * ph)
    h[f > freqs_ac[-1]] = 0.0
    return h


def channel_on(f, sdd21, f_low):
    """S_dd21 on the FFT grid, the bins up to f_low (the DC bin, and more at a long UI) taken
    at f_low: the board coupling's notch (100 nF) lies far below the window's resolution, so
    over the window the coupling is flat."""
    below = int(np.count_nonzero(f <= f_low))
    grid = np.concatenate([[f_low], f[below:]]) if below else f
    s = np.asarray(sdd21(grid), complex)
    if s.shape != grid.shape or not np.all(np.isfinite(s)):
        raise ValueError("channel S_dd21: wrong shape or non-finite values")
    return np.concatenate([np.full(below, s[0]), s[1:]]) if below else s


def pulse_response(freqs_ac, h_ac, sdd21=None, vppd=DRIVER_VPPD, edge=EDGE,
                   spu=SAMPLES_PER_UI, window_ui=WINDOW_UI, ui=UI):
    """The pulse response at the sampler inputs, p(t) in V on a 1/spu UI grid:

        P(f) = D(f) S_dd21(f) H_fe(f),    p(n dt) = IFFT{P}(n) / dt

    with S_dd21 the channel into 100 ohm and H_fe the front end from a 100 ohm source's
    open-circuit voltage. The whole FFT window, uncut, so a long tail's ISI counts in full,
    rotated to start PRE_UI before the peak. Returns (t, p): t in s from the driver's bit
    start, so that the last samples, past the window's wrap, carry times up to
    window_ui - PRE_UI UI after the peak. sdd21 defaults to the channel module's
    sdd21(freqs). ui: the bit's length (s), the line rate's UI; the grid and the window
    follow it."""
    if sdd21 is None:
        from lewvane.channel import sdd21
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"the UI must be a positive time, got {ui}")
    f, dt = fft_grid(window_ui, spu, ui)
    spectrum = (driver_bit(f, vppd, edge, ui) * channel_on(f, sdd21, freqs_ac[0])
                * front_end_on(f, freqs_ac, h_ac))
    p = np.fft.irfft(spectrum, window_ui * spu) / dt
    peak = int(np.argmax(p))
    idx = np.arange(peak - PRE_UI * spu, peak - PRE_UI * spu + len(p))
    return idx * dt, p[idx % len(p)]


def _figures(result, what):
    """(height, width) from a measurement result, a (height, width, ...) tuple or a mapping with
    'height' and 'width' (or 'height_v'/'width_ui')."""
    if isinstance(result, dict):
        h = result.get("height", result.get("height_v"))
        w = result.get("width", result.get("width_ui"))
    else:
        h, w = result[0], result[1]
    if h is None or w is None or not np.isfinite(h) or not np.isfinite(w):
        raise ValueError(f"{what}: no height or width in {result!r}")
    return float(h), float(w)


def eyes(pulse, bits, spu=SAMPLES_PER_UI, limiter=None):
    """The pattern eye over bits (0/1 as sent) and the peak-distortion eye of a pulse response p
    (V): heights in mV, widths in UI, at 0 V differential, and the pattern eye's height at the
    sampling window's worse edge (budget.edge_height). limiter: the front end's large-signal
    limit applied after the linear sum (frontend_dc.Limiter), or None."""
    from lewvane import budget, measure
    pattern = measure.pattern_eye_from_pulse(pulse, spu, bits, limiter=limiter)
    h, w = _figures(pattern, "pattern eye")
    hpd, wpd = _figures(measure.peak_distortion_eye(pulse, spu, limiter=limiter),
                        "peak-distortion eye")
    return {"height_mv": 1e3 * h, "width_ui": w, "pd_height_mv": 1e3 * hpd, "pd_width_ui": wpd,
            "edge_height_mv": 1e3 * budget.edge_height(pattern)}


def lane_bits(n=N_LANE_BITS):
    """The PRBS7 bits that the lane compares (the channel module's generator)."""
    from lewvane.channel import prbs7
    return np.asarray(prbs7(n))

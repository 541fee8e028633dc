"""First-cut link model: pulse response at the sampler inputs, and its eyes.

The bench driver sends NRZ of open-circuit amplitude +-A (A = 0.4 V: 800 mVppd from 100 ohm
differential) with linear edges of t_r = 20 ps. One bit of it, b = +1 in a stream of -1s
measured against the stream's mean, is the trapezoid a(t) = A * rect(t / T) (*) box(t / t_r) / t_r,
with T = 1 UI = 78.125 ps, whose spectrum is

    D(f) = A * T * sinc(f T) * sinc(f t_r) * exp(-j pi f T)          (bit on 0 <= t < T).

The channel hands the receiver, as a 100 ohm source, an open-circuit voltage Vs * S_dd21(f)
(S_dd21 of TX pad + board coupling + line into 100 ohm, from the channel module), and the front
end turns the open-circuit voltage of a 100 ohm source into the differential voltage at the
sampler inputs with H_fe(f) (the block run: RX pad and termination, CTLE at one code, buffer,
16 sampler inputs and route a leg). So the pulse response at the sampler inputs is

    P(f) = D(f) * S_dd21(f) * H_fe(f),       p(n dt) = IFFT{P}(n) / dt,    dt = T / 32,

on a 1/32 UI grid over a window of 512 UI (40 ns, longer than the channel's delay and tail).
H_fe is interpolated in magnitude (log) and unwrapped phase on the FFT grid, held at its 10 MHz
value below its sweep, and taken as zero above its 40 GHz end. The board coupling's notch
(100 nF, below 20 kHz) lies far below the window's 25 MHz resolution: the DC bin takes the
channel's value at the sweep's lowest frequency, as over a 40 ns window the coupling is flat.

The received waveform over bits b_k = +-1 is v(t) = sum_k b_k p(t - k T). Its eyes are measured
by the measurement module (Lewvane architecture, section 5): the pattern eye over the same PRBS7
bits that the lane compares (height in mV and width in UI at 0 V), and the peak-distortion worst
eye. This module holds no eye measurement of its own.
"""

import numpy as np

UI = 78.125e-12            # s, 12.8 Gb/s
SAMPLES_PER_UI = 32        # the model's grid (Lewvane architecture, section 5)
DRIVER_VPPD = 0.8          # V, open-circuit differential peak-to-peak (Lewvane specification, 3)
EDGE = 20e-12              # s, the driver's linear edges (0 to 100 %)
WINDOW_UI = 512            # FFT window
PRE_UI = 8                 # the returned window starts this far before the pulse's peak
N_LANE_BITS = 1016         # bits compared on the lane (8 PRBS7 periods)


def fft_grid(window_ui=WINDOW_UI, spu=SAMPLES_PER_UI, ui=UI):
    """Frequencies (Hz) of the real FFT over the window, and the time step (s)."""
    dt = ui / spu
    return np.fft.rfftfreq(window_ui * spu, dt), dt


def driver_bit(f, vppd=DRIVER_VPPD, edge=EDGE, ui=UI):
    """D(f): spectrum (V s) of one driver bit of amplitude vppd / 2, occupying 0 <= t < T."""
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
    """S_dd21 on the FFT grid, its DC bin taken at f_low (the board coupling is flat over the
    window)."""
    s = np.asarray(sdd21(np.maximum(f, f_low)), complex)
    if s.shape != f.shape or not np.all(np.isfinite(s)):
        raise ValueError("channel S_dd21: wrong shape or non-finite values")
    return s


def pulse_response(freqs_ac, h_ac, sdd21=None, vppd=DRIVER_VPPD, edge=EDGE,
                   spu=SAMPLES_PER_UI, window_ui=WINDOW_UI):
    """The pulse response at the sampler inputs, p(t) in V on a 1/spu UI grid: the whole FFT
    window, uncut (a long tail's ISI counts in full, design review L11), rotated to start
    PRE_UI before the peak. Returns (t, p): t in s from the driver's bit start, so that the
    last samples, past the window's wrap, carry times up to window_ui - PRE_UI UI after the
    peak. sdd21 defaults to the channel module's sdd21(freqs)."""
    if sdd21 is None:
        from lewvane.channel import sdd21
    f, dt = fft_grid(window_ui, spu)
    spectrum = (driver_bit(f, vppd, edge) * channel_on(f, sdd21, freqs_ac[0])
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

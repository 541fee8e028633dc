"""Voltage and timing budgets of the lane at the sampler (Lewvane architecture, section 3).

Voltage, at the edges of the sampling window. The bang-bang loop puts the edge samplers on
the mean crossing, so the data samplers sit half a UI away, at the centre of the eye's open
run of phases (not at its tallest phase: the model's eye at the project's channel is far from
symmetric in phase). The loop holds the sampling phase within +-0.17 UI of that centre (phase
error, half the dither, aperture), so the eye is read there: the half-eye at the window's edge
is h_edge / 2, h_edge the smaller of the pattern eye's heights at centre - 0.17 UI and
+ 0.17 UI. Each sampler needs

    v_need = v_sens + 3 sqrt(sigma_sampler^2 + sigma_frontend^2)

of it: v_sens the sensitivity (20 mV differential, the sampler row's input), sigma_sampler the
sampler's offset sigma and sigma_frontend the offset sigma of the DC-coupled CTLE and buffer
referred to the sampler inputs (design review S1), independent, so added in power. The margin
is h_edge / 2 - v_need.

Timing, against the eye width W at 0 V (UI 78.125 ps):

    t_spacing  = 2 e_phase                  e_phase: worst phase's distance from ideal spacing,
                                            once for the data phase and once for the edge phase
    t_dither   = max(D_meas, (2 L + 1) Kp g) D_meas the loop's measured phase swing (UIpp),
                                            L = ceil(latency / 1.25 ns) updates, g the UI moved
                                            by one LSB held one update (measured LSB)
    t_aperture                              sampler aperture and decision-time spread
    t_random   = 2 Q^-1(BER) sqrt(s_dco^2 + s_in^2)
                                            stated random jitter, 0.5 ps rms DCO, 1 ps rms input:
                                            14.07 x 1.12 = 15.7 ps at 1e-12
    t_supply   = 8 x 2 K_push V_rip / (2 pi f_rip)  UIpp
                                            a sine of V_rip (amplitude) at f_rip on the supply,
                                            above the loop's bandwidth, moves the DCO by
                                            K_push V_rip; its phase, in DCO periods of 8 UI

The margin is W - (t_spacing + t_dither + t_aperture + t_random + t_supply). What the loop has
left for its own dither and tracking error is W less every term but the dither (the width
against which the loop model's jitter tolerance is judged).
"""

import math
from typing import NamedTuple

import numpy as np
from scipy.special import erfcinv

from .measure import _longest_run

UI_S = 78.125e-12
UPDATE_S = 1.25e-9           # the loop's update period (800 MHz)
DCO_UI = 8                   # UI in one DCO period
WINDOW_UI = 0.17             # half-width of the sampling window about the best phase
SENSITIVITY_MV = 20.0        # differential, the sampler row's input
OFFSET_SIGMAS = 3.0
APERTURE_PS = 5.0            # sampler aperture and decision-time spread (plan's figure)
RJ_DCO_PS = 0.5              # rms, stated
RJ_INPUT_PS = 1.0            # rms, stated
RIPPLE_MV = 1.0              # supply ripple amplitude (stated)
RIPPLE_HZ = 50e6             # its frequency, above the loop's bandwidth (stated)
BER = 1e-12


class BudgetError(ValueError):
    """An input from which a budget cannot be trusted."""


def _check(name, value, low=0.0, inclusive=True):
    value = float(value)
    if not np.isfinite(value) or value < low or (not inclusive and value == low):
        raise BudgetError(f"{name} = {value!r}: must be a finite number "
                          f"{'>=' if inclusive else '>'} {low}")
    return value


def height_at(eye, phase_ui):
    """The eye's height (its units) at a phase (UI), interpolated linearly on its phase grid,
    circularly. eye: a measure.Eye (phases, heights)."""
    phases = np.asarray(eye.phases, dtype=float)
    heights = np.asarray(eye.heights, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or heights.shape != phases.shape:
        raise BudgetError("eye: phases and heights must be equal 1-D arrays")
    if not np.all(np.isfinite(heights)):
        raise BudgetError("eye: a height is not finite")
    return float(np.interp(phase_ui % 1.0, phases, heights, period=1.0))


def lock_phase(eye):
    """The data samplers' phase under the bang-bang loop (UI): the centre of the longest
    circular run of phases with positive height (half a UI from the lowest phase when every
    phase is open). The model's eye is symmetric about 0 V, so that run is its open run at
    0 V. Raises on a closed eye."""
    heights = np.asarray(eye.heights, dtype=float)
    if not np.all(np.isfinite(heights)):
        raise BudgetError("eye: a height is not finite")
    start, length = _longest_run(heights > 0, True)
    if length == 0:
        raise BudgetError("eye is closed: no phase for the loop to lock to")
    if length == heights.size:                       # open at every phase: opposite the lowest
        return (int(np.argmin(heights)) / heights.size + 0.5) % 1.0
    return ((start + (length - 1) / 2) / heights.size) % 1.0


def edge_height(eye, window_ui=WINDOW_UI):
    """The smaller of the eye's heights at lock phase -window_ui and +window_ui (its units);
    a closed eye gives its greatest height, which is not positive."""
    _check("window", window_ui)
    if not np.max(np.asarray(eye.heights, dtype=float)) > 0:
        return height_at(eye, eye.phase)
    centre = lock_phase(eye)
    return min(height_at(eye, centre - window_ui), height_at(eye, centre + window_ui))


class VoltageBudget(NamedTuple):
    peak_mv: float           # eye height at the tallest phase, mVppd
    centre_mv: float         # eye height at the lock phase, mVppd
    lock_ui: float           # the lock phase in the eye's window
    edge_mv: float           # eye height at the window's worse edge, mVppd
    half_edge_mv: float      # what one sampler sees there, mV differential
    sensitivity_mv: float
    offset_mv: float         # 3 sigma of sampler and front-end offset in power
    need_mv: float           # sensitivity + offset
    margin_mv: float         # half_edge - need
    window_ui: float


def voltage_budget(eye, sampler_sigma_mv, frontend_sigma_mv, sensitivity_mv=SENSITIVITY_MV,
                   window_ui=WINDOW_UI, sigmas=OFFSET_SIGMAS):
    """The voltage budget at the window edge. eye: the pattern eye (measure.Eye, heights in V),
    from the limited model; sampler_sigma_mv: the sampler's offset sigma (mV, the mismatch
    bench); frontend_sigma_mv: the CTLE and buffer's offset sigma at the sampler inputs (mV)."""
    s_samp = _check("sampler offset sigma", sampler_sigma_mv)
    s_fe = _check("front-end offset sigma", frontend_sigma_mv)
    sens = _check("sensitivity", sensitivity_mv)
    peak = 1e3 * height_at(eye, eye.phase)
    centre = lock_phase(eye)
    edge = 1e3 * edge_height(eye, window_ui)
    offset = sigmas * math.hypot(s_samp, s_fe)
    need = sens + offset
    return VoltageBudget(peak, 1e3 * height_at(eye, centre), centre, edge, edge / 2, sens,
                         offset, need, edge / 2 - need, float(window_ui))


class TimingBudget(NamedTuple):
    width_ps: float
    spacing_ps: float
    dither_ps: float
    dither_estimate_ps: float   # (2L + 1) Kp g from the measured latency and LSB
    aperture_ps: float
    random_ps: float
    supply_ps: float
    total_ps: float
    margin_ps: float
    tracking_ui: float          # width less every term but the dither
    latency_updates: int
    rj_ps: float                # the stated random jitter, rms
    ber: float


def q_inverse(ber):
    """x with Q(x) = ber (Gaussian tail)."""
    if not 0 < ber < 0.5:
        raise BudgetError(f"error ratio must lie in (0, 0.5), got {ber}")
    return float(np.sqrt(2.0) * erfcinv(2.0 * ber))


def supply_phase_uipp(pushing_hz_per_mv, ripple_mv=RIPPLE_MV, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak phase (UI) of a sine of ripple_mv amplitude at ripple_hz on the DCO's
    supply, the loop not following it: 8 UI a period x 2 K V / (2 pi f)."""
    k = _check("pushing", pushing_hz_per_mv)
    v = _check("ripple", ripple_mv)
    f = _check("ripple frequency", ripple_hz, inclusive=False)
    return DCO_UI * 2.0 * k * v / (2.0 * np.pi * f)


def timing_budget(width_ui, phase_error_ps, dither_uipp, latency_s, lsb_ui, pushing_hz_per_mv,
                  kp_lsb=2, aperture_ps=APERTURE_PS, rj_dco_ps=RJ_DCO_PS,
                  rj_input_ps=RJ_INPUT_PS, ripple_mv=RIPPLE_MV, ripple_hz=RIPPLE_HZ, ber=BER):
    """The timing budget against the eye width (UI). Measured inputs: phase_error_ps (the DCO's
    worst phase against ideal spacing), dither_uipp (the lane's loop phase swing, from the ck0
    edges), latency_s (sample to fine code), lsb_ui (UI moved by one fine LSB held one update:
    8 x LSB (Hz) x 1.25 ns), pushing_hz_per_mv (the DCO's). Stated: aperture, random jitter,
    ripple and error ratio, as in the module's equations."""
    width = _check("eye width", width_ui) * UI_S * 1e12
    spacing = 2.0 * _check("phase error", phase_error_ps)
    latency = _check("latency", latency_s)
    lsb = _check("LSB", lsb_ui, inclusive=False)
    kp = _check("Kp", kp_lsb, inclusive=False)
    updates = int(math.ceil(latency / UPDATE_S - 1e-9))
    estimate = (2 * updates + 1) * kp * lsb * UI_S * 1e12
    dither = max(_check("dither", dither_uipp) * UI_S * 1e12, estimate)
    aperture = _check("aperture", aperture_ps)
    rj = math.hypot(_check("DCO jitter", rj_dco_ps), _check("input jitter", rj_input_ps))
    random = 2.0 * q_inverse(ber) * rj
    supply = supply_phase_uipp(pushing_hz_per_mv, ripple_mv, ripple_hz) * UI_S * 1e12
    total = spacing + dither + aperture + random + supply
    tracking = (width - (spacing + aperture + random + supply)) / (UI_S * 1e12)
    return TimingBudget(width, spacing, dither, estimate, aperture, random, supply, total,
                        width - total, tracking, updates, rj, float(ber))


def lines(budget, prefix):
    """The budget's figures as `name = number` lines, each name prefix_field."""
    return [f"{prefix}_{name} = {value:.4g}" for name, value in budget._asdict().items()]

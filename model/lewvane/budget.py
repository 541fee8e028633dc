"""Voltage and timing budgets of the lane at the sampler.

Every term is either measured at the corner by the bench that prints the budget or a stated
allocation, and carries its value, its kind and its source in words (Term).
"""

import math
from typing import NamedTuple

import numpy as np
from scipy.special import erfcinv

from .measure import _longest_run

UI_S = 78.125e-12
UI_PS = UI_S * 1e12
UPDATE_S = 1.25e-9           # the loop's update period (800 MHz)
DCO_UI = 8                   # UI in one DCO period
WINDOW_UI = 0.17             # the model eye's figure edge_height_mv reads the eye here
PHASE_ERROR_PS = 5.0         # a phase, the dco_phase_spacing limit
SENSITIVITY_MV = 20.0        # differential, the sampler row's input
OFFSET_SIGMAS = 3.0
APERTURE_PS = 5.0            # sampler aperture and decision-time spread
RJ_DCO_PS = 0.5              # rms
RJ_INPUT_PS = 1.0            # rms
RIPPLE_MV = 1.0              # supply ripple amplitude
RIPPLE_HZ = 50e6             # its frequency, above the loop's bandwidth
BER = 1e-12

MEASURED = "measured"        # at this corner by the bench that prints the budget
ALLOCATION = "allocation"    # a stated allocation


class BudgetError(ValueError):
    """An input from which a budget cannot be trusted."""


class Term(NamedTuple):
    value: float
    kind: str                # MEASURED or ALLOCATION
    source: str


def _check(name, value, low=0.0, inclusive=True):
    if value is None:
        raise BudgetError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} = {value!r} is not a number") from None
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


def phase_error_term(phase_errors_ps=None):
    """The phase-spacing term's e_phase (ps): the worst |error| of the phases (or seeds) given,
    measured; without them the dco_phase_spacing allocation. An empty list fails."""
    if phase_errors_ps is None:
        return Term(PHASE_ERROR_PS, ALLOCATION,
                    f"the dco_phase_spacing limit, {PHASE_ERROR_PS:g} ps a phase (no seeded "
                    "ring in this bench)")
    errors = [abs(_check("phase error", e, low=-math.inf)) for e in phase_errors_ps]
    if not errors:
        raise BudgetError("phase errors: none given")
    worst = max(range(len(errors)), key=lambda k: errors[k])
    return Term(errors[worst], MEASURED,
                f"the worst of {len(errors)} phase errors (entry {worst})")


def sensitivity_term(measured_mv):
    """The larger of the measured sensitivity (mV) and the row's 20 mV. The measured figure
    may be a little below zero: a sampler whose own offset favours the sign judged."""
    measured = _check("sensitivity", measured_mv, low=-math.inf)
    if measured > SENSITIVITY_MV:
        return Term(measured, MEASURED, "the sampler's least input resolved within its "
                    "window after a decision the other way (this bench's bisection)")
    return Term(SENSITIVITY_MV, ALLOCATION,
                f"the sampler row's {SENSITIVITY_MV:g} mV input, over the {measured:.2f} mV "
                "this bench measured (it stands also for noise and memory)")


class VoltageBudget(NamedTuple):
    peak_mv: float           # eye height at the tallest phase, mVppd
    centre_mv: float         # eye height at the lock phase, mVppd
    lock_ui: float           # the lock phase in the eye's window
    edge_mv: float           # eye height at the window's worse edge, mVppd
    half_edge_mv: float      # what one sampler sees there, mV differential
    sensitivity_mv: float
    sampler_sigma_mv: float
    frontend_sigma_mv: float
    offset_mv: float         # 3 sigma of sampler and front-end offset in power
    need_mv: float           # sensitivity + offset
    margin_mv: float         # half_edge - need
    window_ui: float
    terms: dict              # {field: Term}


def voltage_budget(eye, sampler_sigma_mv, frontend_sigma_mv, sensitivity_mv, window,
                   sampler_source, frontend_source, sigmas=OFFSET_SIGMAS):
    """The voltage budget at the window edge. eye: the pattern eye (measure.Eye, heights in V),
    from the limited model at the trained code; sampler_sigma_mv, frontend_sigma_mv: offset
    sigmas (mV) measured by this bench, described by sampler_source and frontend_source;
    sensitivity_mv: the sampler's measured sensitivity (mV); window: the window's half-width
    (Term, UI), TimingBudget.terms['window_ui'].

        h_edge = the smaller of the eye's heights at lock_phase -+ window
        v_need = v_sens + 3 sqrt(sigma_sampler^2 + sigma_frontend^2)
        margin = h_edge / 2 - v_need
    """
    s_samp = _check("sampler offset sigma", sampler_sigma_mv)
    s_fe = _check("front-end offset sigma", frontend_sigma_mv)
    sens = sensitivity_term(sensitivity_mv)
    if not isinstance(window, Term):
        raise BudgetError("window: a Term from the timing budget is needed")
    window_ui = _check("window", window.value)
    if not window_ui < 0.5:
        raise BudgetError(f"window of +-{window_ui:.3f} UI leaves no eye to read")
    peak = 1e3 * height_at(eye, eye.phase)
    centre = lock_phase(eye)
    edge = 1e3 * edge_height(eye, window_ui)
    offset = sigmas * math.hypot(s_samp, s_fe)
    need = sens.value + offset
    terms = {
        "edge_mv": Term(edge, MEASURED, f"the limited model's pattern eye at the trained code, "
                        f"the worse of lock {centre:.3f} UI -+ the window"),
        "window_ui": window,
        "sensitivity_mv": sens,
        "sampler_sigma_mv": Term(s_samp, MEASURED, sampler_source),
        "frontend_sigma_mv": Term(s_fe, MEASURED, frontend_source),
    }
    return VoltageBudget(peak, 1e3 * height_at(eye, centre), centre, edge, edge / 2,
                         sens.value, s_samp, s_fe, offset, need, edge / 2 - need, window_ui,
                         terms)


class TimingBudget(NamedTuple):
    width_ps: float
    phase_error_ps: float       # e_phase, a phase
    spacing_ps: float           # 2 x 2 e_phase
    dither_ps: float
    dither_swing_ps: float      # the harness's tracking swing
    dither_estimate_ps: float   # (2L + 1) Kp g from the latency and LSB
    aperture_ps: float
    random_ps: float
    supply_ps: float
    total_ps: float
    margin_ps: float
    tracking_ui: float          # width less every term but the dither
    window_ui: float            # half-width of the voltage budget's window
    latency_updates: int
    rj_ps: float                # the random jitter, rms
    ber: float
    terms: dict                 # {field: Term}


def q_inverse(ber):
    """x with Q(x) = ber (Gaussian tail)."""
    if not 0 < ber < 0.5:
        raise BudgetError(f"error ratio must lie in (0, 0.5), got {ber}")
    return float(np.sqrt(2.0) * erfcinv(2.0 * ber))


def supply_phase_uipp(pushing_hz_per_mv, ripple_mv=RIPPLE_MV, ripple_hz=RIPPLE_HZ,
                      dco_ui=DCO_UI):
    """Peak-to-peak phase (UI) of a sine of ripple_mv amplitude at ripple_hz on the DCO's
    supply, the loop not following it: dco_ui UI a period x 2 K V / (2 pi f)."""
    k = _check("pushing", pushing_hz_per_mv)
    v = _check("ripple", ripple_mv)
    f = _check("ripple frequency", ripple_hz, inclusive=False)
    return _check("UI a DCO period", dco_ui, inclusive=False) * 2.0 * k * v / (2.0 * np.pi * f)


def timing_budget(*, width_ui, dither_uipp, latency_s, lsb_ui, pushing_hz_per_mv,
                  phase_errors_ps=None, kp_lsb=2, aperture_ps=APERTURE_PS, rj_dco_ps=RJ_DCO_PS,
                  rj_input_ps=RJ_INPUT_PS, ripple_mv=RIPPLE_MV, ripple_hz=RIPPLE_HZ, ber=BER,
                  ui_s=UI_S, update_s=UPDATE_S, dco_ui=DCO_UI, swing_source=None,
                  pushing_source="measured at the trained code"):
    """The timing budget against the eye width W (UI), every argument named. Measured at the
    corner: width_ui (the model's eye), dither_uipp (the harness's tracking swing D, UIpp),
    latency_s (the harness's sample to fine code), lsb_ui (g, UI moved by one fine LSB held one
    update: dco_ui x LSB (Hz) x update_s), pushing_hz_per_mv (the ring's). phase_errors_ps: the
    phases' errors from a seeded ring, or None for the dco_phase_spacing allocation. Stated:
    aperture, random jitter, ripple and error ratio. The line rate: ui_s, update_s (the loop's
    update period) and dco_ui (UI in one DCO period), 12.8 Gb/s by default; swing_source
    describes D when it does not come from the harness, pushing_source the pushing.

        t_spacing = 2 x 2 e_phase           a data sampler's fixed offset from the centre
        t_dither  = max(D, (2 L + 1) Kp g)  L = ceil(latency / update_s) updates
        t_random  = 2 Q^-1(BER) sqrt(s_dco^2 + s_in^2)
        t_supply  = supply_phase_uipp
        margin    = W - (t_spacing + t_dither + t_aperture + t_random + t_supply)
        tracking  = W less every term but the dither
        window    = 2 e_phase + (t_dither + t_supply + t_aperture) / 2
    """
    ui_ps = _check("UI", ui_s, inclusive=False) * 1e12
    update = _check("update period", update_s, inclusive=False)
    width = _check("eye width", width_ui) * ui_ps
    phase = phase_error_term(phase_errors_ps)
    spacing = 4.0 * phase.value
    swing = _check("dither", dither_uipp) * ui_ps
    latency = _check("latency", latency_s)
    lsb = _check("LSB", lsb_ui, inclusive=False)
    kp = _check("Kp", kp_lsb, inclusive=False)
    updates = int(math.ceil(latency / update - 1e-9))
    estimate = (2 * updates + 1) * kp * lsb * ui_ps
    dither = max(swing, estimate)
    aperture = _check("aperture", aperture_ps)
    rj = math.hypot(_check("DCO jitter", rj_dco_ps), _check("input jitter", rj_input_ps))
    q2 = 2.0 * q_inverse(ber)
    random = q2 * rj
    k_push = _check("pushing", pushing_hz_per_mv)
    supply = supply_phase_uipp(k_push, ripple_mv, ripple_hz, dco_ui) * ui_ps
    total = spacing + dither + aperture + random + supply
    tracking = (width - (spacing + aperture + random + supply)) / ui_ps
    window = (2.0 * phase.value + (dither + supply + aperture) / 2) / ui_ps

    if swing_source is None:
        measured = (f"the logic harness's tracking swing after the training on this corner's "
                    f"export, {swing / ui_ps:.4f} UIpp (RTL on the model)")
        under = f"the harness's tracking swing of {swing / ui_ps:.4f} UIpp (RTL on the model)"
    else:
        measured = under = f"{swing_source}, {swing / ui_ps:.4f} UIpp"
    if swing >= estimate:
        dither_source = f"{measured}, over (2L + 1) Kp g at L of {updates} updates"
    else:
        dither_source = (f"(2L + 1) Kp g at L of {updates} updates from the harness's "
                         f"latency, Kp {kp:g}, g {lsb:.5f} UI, over {under}")
    ripple = (f"a {ripple_mv:g} mV ripple at {ripple_hz / 1e6:g} MHz, stated, through the "
              f"ring's pushing of {k_push / 1e6:.4g} MHz a mV {pushing_source}")
    terms = {
        "width_ps": Term(width, MEASURED, "the limited model's pattern eye width at 0 V at "
                         "the trained code"),
        "phase_error_ps": phase,
        "spacing_ps": Term(spacing, phase.kind, "twice the data sampler's fixed offset of "
                           "2 e_phase from the eye's centre"),
        "dither_ps": Term(dither, MEASURED, dither_source),
        "aperture_ps": Term(aperture, ALLOCATION, "the sampler's aperture and decision-time "
                            "spread, stated"),
        "random_ps": Term(random, ALLOCATION,
                          f"{q2:.2f} x {rj:.3f} ps rms at {ber:g}, stated as {rj_dco_ps:g} ps "
                          f"rms DCO and {rj_input_ps:g} ps rms input"),
        "supply_ps": Term(supply, ALLOCATION, ripple),
        "window_ui": Term(window, ALLOCATION, "2 e_phase and half the dither, supply and "
                          "aperture terms (the aperture an allocation)"),
    }
    return TimingBudget(width, phase.value, spacing, dither, swing, estimate, aperture, random,
                        supply, total, width - total, tracking, window, updates, rj,
                        float(ber), terms)


def lines(budget, prefix):
    """The budget's figures as `name = number` lines, each name prefix_field."""
    return [f"{prefix}_{name} = {value:.4g}" for name, value in budget._asdict().items()
            if name != "terms"]


def source_lines(budget, prefix):
    """One line a term: its printed name, its kind and its source in words."""
    return [f"{prefix}_{name} is {'an allocation' if term.kind == ALLOCATION else 'measured'}"
            f": {term.source}" for name, term in budget.terms.items()]

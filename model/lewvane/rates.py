"""The lane's line rates and the loop's gains at each rate (python3 model/lewvane/rates.py
[EXPORT ...] prints them)."""

import math
import os
import sys
from typing import NamedTuple

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lewvane import exports, jtol  # noqa: E402

REFCLK_HZ = 100e6
RATIO_SCALE = 2048               # fcal's ratio register, 5.11 fixed point
BITS_A_PERIOD = 8                # bits in one ring period at m = 1
CYCLES_AN_UPDATE = 2             # ck0 cycles in one loop update
LATE_CYCLES = 1                  # ck0 cycles the vote comes later at m > 1
OVERSAMPLING = (1, 2, 4, 8)
INTEGRATOR_SCALE = 256           # Ki in 1/256 LSB a vote
REGISTER_MAX = 255               # every gain and the gear: 8 bits

JTOL_HZ = 2e6                    # at 12.8 Gb/s, scaled with the rate
JTOL_RATE = 12.8e9
JTOL_UIPP = 0.5
SLEW_MARGIN = 3.0
PPM = 100.0                      # frequency offset the proportional path must slew past

GEAR_MAX = 128
ACQUISITION_PULL = 256           # Kp acq x gear at m = 1: the reset's 8 over 32 updates
KI_PER_KP = 8                    # Ki (1/256 LSB) over Kp (LSB), acquisition and tracking


class RateError(ValueError):
    """A rate, a gain or an export that the rate table cannot use."""


class Unreachable(RateError):
    """The ring cannot reach the rate's frequency at any band."""


class Gains(NamedTuple):
    kp: int                      # fine LSB a vote
    kp_acq: int
    ki: int                      # 1/256 fine LSB a vote
    ki_acq: int
    gear: int                    # updates of acquisition after release


class Rate(NamedTuple):
    name: str                    # figure prefix
    rate_bps: float
    m: int
    gains: Gains


RESET = Gains(kp=2, kp_acq=8, ki=16, ki_acq=64, gear=32)
GAINS_M1 = Gains(kp=3, kp_acq=8, ki=24, ki_acq=64, gear=32)

# rate table
RATES = {r.name: r for r in (
    Rate("r9g95328", 9.95328e9, 1, GAINS_M1),
    Rate("r10g3125", 10.3125e9, 1, GAINS_M1),
    Rate("r10g709", 10.709e9, 1, GAINS_M1),
    Rate("r11g09", 11.09e9, 1, GAINS_M1),
    Rate("r12g8", 12.8e9, 1, RESET),
    Rate("r5g15625", 5.15625e9, 2, GAINS_M1._replace(gear=64)),
    Rate("r6g144", 6.144e9, 2, GAINS_M1._replace(gear=64)),
    Rate("r6g25", 6.25e9, 2, GAINS_M1._replace(gear=64)),
    Rate("r2g48832", 2.48832e9, 4, GAINS_M1._replace(gear=128)),
    Rate("r2g5", 2.5e9, 4, GAINS_M1._replace(gear=128)),
    Rate("r3g125", 3.125e9, 4, GAINS_M1._replace(gear=128)),
    Rate("r1g25", 1.25e9, 8, GAINS_M1._replace(kp_acq=16, ki_acq=128, gear=128)),
)}


def rate(name):
    """The rate table's entry of that name; raises RateError on an unknown name."""
    if name not in RATES:
        raise RateError(f"no rate {name!r}; the table holds {', '.join(RATES)}")
    return check(RATES[name])


def check(r):
    """The rate itself, or RateError on an oversampling, a rate or a gain out of place."""
    if r.m not in OVERSAMPLING:
        raise RateError(f"{r.name}: oversampling {r.m!r} is not one of {OVERSAMPLING}")
    if not (isinstance(r.rate_bps, (int, float)) and math.isfinite(r.rate_bps)
            and r.rate_bps > 0):
        raise RateError(f"{r.name}: rate {r.rate_bps!r} is not a positive number")
    for field, value in r.gains._asdict().items():
        if not (isinstance(value, int) and 0 <= value <= REGISTER_MAX):
            raise RateError(f"{r.name}: {field} = {value!r} is not an 8-bit register value")
    if r.gains.kp == 0 or r.gains.kp_acq == 0:
        raise RateError(f"{r.name}: a proportional gain of 0 holds the phase still")
    return r


# timing of the rate


def ring_hz(r):
    """f = m R / 8."""
    return r.m * r.rate_bps / BITS_A_PERIOD


def ui_s(r):
    return 1.0 / r.rate_bps


def ui_a_period(r):
    """UI in one ring period: 8 / m."""
    return BITS_A_PERIOD / r.m


def update_s(r):
    """An update every two ck0 cycles: 2 / f."""
    return CYCLES_AN_UPDATE / ring_hz(r)


def bits_per_update(r):
    """16 / m."""
    return CYCLES_AN_UPDATE * BITS_A_PERIOD // r.m


def ratio(r):
    """fcal's target: ck0 cycles a refclk cycle, f / 100 MHz."""
    return ring_hz(r) / REFCLK_HZ


def ratio_register(r):
    """The ratio in 5.11 fixed point (ratio x 2048, rounded)."""
    value = int(round(ratio(r) * RATIO_SCALE))
    if not 0 < value < 1 << 16:
        raise RateError(f"{r.name}: ratio {ratio(r):.6f} outside the 16-bit register")
    return value


def ratio_error_ppm(r):
    return 1e6 * (ratio_register(r) / RATIO_SCALE / ratio(r) - 1)


def jtol_hz(r):
    """The jitter tolerance's frequency: 2 MHz x R / 12.8 Gb/s."""
    return JTOL_HZ * r.rate_bps / JTOL_RATE


def latency_s(r, cycles):
    """The loop's latency from a sample to the fine code it moves: the harness's ck0 cycles,
    one more at m > 1 (the decimated vote comes from the registered word)."""
    if cycles is None or not (math.isfinite(cycles) and cycles >= 0):
        raise RateError(f"latency of {cycles!r} ck0 cycles is not a count")
    return (cycles + (LATE_CYCLES if r.m > 1 else 0)) / ring_hz(r)


def latency_updates(r, cycles):
    """L = ceil(latency / update period): a vote waits for the next update."""
    return int(math.ceil(latency_s(r, cycles) / update_s(r) - 1e-9))


# the fine LSB at the rate


def ring_code(exp, f_hz):
    """(band, fine) that puts the ring at f_hz by the export's rule (exports.dco_freq): the
    band whose mid-fine frequency lies nearest, and there

        fine = ((f / f_band) (a + 256 s) - a) / s

    Raises Unreachable when that fine code lies outside 0..511."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise RateError(f"ring frequency {f_hz!r} is not a positive number")
    bands = [float(f) for f in exp["band_hz"]]
    if len(bands) != exports.N_BANDS or not all(math.isfinite(f) and f > 0 for f in bands):
        raise RateError(f"the export needs {exports.N_BANDS} positive band frequencies")
    a, s = exports.dco_fit(exp["fit_codes"], exp["fit_hz"])
    if not s > 0:
        raise RateError("the export's fine line does not rise")
    band = min(range(len(bands)), key=lambda b: abs(math.log(f_hz / bands[b])))
    fine = ((f_hz / bands[band]) * (a + s * exports.FINE_MID) - a) / s
    if not 0 <= fine <= exports.N_FINE - 1:
        raise Unreachable(f"{f_hz / 1e6:.2f} MHz needs fine {fine:.0f} at band {band}, "
                          f"outside 0..{exports.N_FINE - 1}")
    return band, fine


def fine_lsb_rel(exp, f_hz):
    """A fine LSB as a share of the ring's frequency at the code that puts the ring at f_hz:
    df / d fine / f = s / (a + s fine), every band taking the fit band's relative slope."""
    _, fine = ring_code(exp, f_hz)
    a, s = exports.dco_fit(exp["fit_codes"], exp["fit_hz"])
    return s / (a + s * fine)


def lsb_ui(r, rel):
    """g: UI moved by one fine LSB held one update, (8 / m) x rel f x T_upd = 16 rel / m."""
    if rel is None or not (math.isfinite(rel) and rel > 0):
        raise RateError(f"relative fine LSB {rel!r} is not a positive number")
    return ui_a_period(r) * rel * ring_hz(r) * update_s(r)


# slew of the proportional path


def slew_ui_per_s(r, kp, g):
    """Kp g / T_upd."""
    return kp * g / update_s(r)


def offset_ui_per_s(r, ppm=PPM):
    """The phase drift of a frequency offset: ppm x R."""
    return ppm * 1e-6 * r.rate_bps


def sj_ui_per_s(r, uipp=JTOL_UIPP):
    """The largest slew of the sinusoidal jitter at the tolerance's frequency: pi A f."""
    return math.pi * uipp * jtol_hz(r)


def slew_margin(r, kp, g, ppm=PPM):
    """(Kp g / T_upd - ppm R) / (pi A f_sj). With f_sj = 2 MHz x R / 12.8 Gb/s the rate
    cancels: (Kp rel - ppm) / (pi A 2 MHz / 12.8 Gb/s)."""
    return (slew_ui_per_s(r, kp, g) - offset_ui_per_s(r, ppm)) / sj_ui_per_s(r)


def loop(r, g, cycles):
    """The time-step model of the loop (jtol.Loop) at the rate with its gains."""
    k = check(r).gains
    return jtol.Loop(kp_lsb=float(k.kp), ki_lsb=k.ki / INTEGRATOR_SCALE, lsb_ui=g,
                     latency=latency_updates(r, cycles), acq_kp_lsb=float(k.kp_acq),
                     acq_ki_lsb=k.ki_acq / INTEGRATOR_SCALE, acq_updates=k.gear,
                     update_s=update_s(r), bits=bits_per_update(r))


# the gains' rule


def design(r, rels):
    """The gains that the rule gives at the rate over the relative fine LSBs of the corners:

        Kp      the least whole Kp with slew_margin >= 3 at the smallest LSB
        Ki      8 Kp (1/256 LSB), the reset's ratio of integral to proportional step
        gear    32 m updates, at most 128, so that Kp_acq x gear x g = 256 x 16 rel in UI
        Kp_acq  256 m / gear, Ki_acq = 8 Kp_acq

    The acquisition then pulls as far (in UI) over the gear as the reset does at m = 1."""
    rels = list(rels)
    if not rels:
        raise RateError("the rule needs the fine LSB of one corner or more")
    least = min(lsb_ui(r, rel) for rel in rels)
    kp = 1
    while slew_margin(r, kp, least) < SLEW_MARGIN:
        kp += 1
        if kp > REGISTER_MAX:
            raise RateError(f"{r.name}: no 8-bit Kp gives a slew margin of {SLEW_MARGIN:g}")
    gear = min(ACQUISITION_PULL // RESET.kp_acq * r.m, GEAR_MAX)
    kp_acq = ACQUISITION_PULL * r.m // gear
    return Gains(kp, kp_acq, KI_PER_KP * kp, KI_PER_KP * kp_acq, gear)


# printed tables


FIRMWARE_COLUMNS = "rate_gbps m ratio_5p11 kp kp_acq ki ki_acq gear"


def firmware_line(r):
    """One line of the firmware's rate table."""
    k = check(r).gains
    return (f"{r.rate_bps / 1e9:g} {r.m} {ratio_register(r)} {k.kp} {k.kp_acq} {k.ki} "
            f"{k.ki_acq} {k.gear}")


def table_lines():
    out = [f"{'rate':>10} {'m':>2} {'ring MHz':>10} {'ratio':>10} {'5.11':>6} {'ppm':>6} "
           f"{'kp':>3} {'kp_acq':>6} {'ki':>4} {'ki_acq':>6} {'gear':>4}"]
    for r in RATES.values():
        k = check(r).gains
        out.append(f"{r.name:>10} {r.m:>2} {ring_hz(r) / 1e6:>10.4f} {ratio(r):>10.6f} "
                   f"{ratio_register(r):>6} {ratio_error_ppm(r):>6.1f} {k.kp:>3} "
                   f"{k.kp_acq:>6} {k.ki:>4} {k.ki_acq:>6} {k.gear:>4}")
    return out


def export_lines(paths):
    """At each export: each rate's band, fine code, g and slew margin with its own Kp, and the
    rule's gains over all the exports against the table's."""
    read = {p: exports.read(p) for p in paths}
    out = []
    for r in RATES.values():
        rels = []
        for path, exp in read.items():
            band, fine = ring_code(exp, ring_hz(r))
            rels.append(fine_lsb_rel(exp, ring_hz(r)))
            g = lsb_ui(r, rels[-1])
            out.append(f"{r.name} {exp['corner']}: band {band} fine {fine:.1f} g {g:.5f} UI "
                       f"slew margin {slew_margin(r, r.gains.kp, g):.2f}")
        rule = design(r, rels)
        if r.gains == RESET:
            out.append(f"{r.name}: the register reset values (the rule gives {tuple(rule)})")
        elif rule != r.gains:
            out.append(f"{r.name}: the rule gives {tuple(rule)}, the table holds "
                       f"{tuple(r.gains)}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    print("\n".join(table_lines()))
    print()
    print("# " + FIRMWARE_COLUMNS)
    print("\n".join(firmware_line(r) for r in RATES.values()))
    if argv:
        print()
        try:
            print("\n".join(export_lines(argv)))
        except (RateError, exports.ExportError) as err:
            sys.exit(f"rates: {err}")


if __name__ == "__main__":
    main()

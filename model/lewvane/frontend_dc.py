"""The front end's large-signal limit: a DC transfer sweep of pads, CTLE and buffer, fitted to
a limiter.

The limit is static: the CTLE's high-frequency boost ahead of the buffer is not limited by it,
and a stage that saturates before the buffer at high frequency is not seen.
"""

import argparse
import json
import os
import sys
from typing import NamedTuple

import numpy as np
from scipy.optimize import curve_fit

from lewvane import blocks

SWEEP_STOP = 1.2         # V, open-circuit differential: +-1.2 V, 3 x the driver's amplitude
SWEEP_STEP = 0.02        # V
RES_CODES = 4            # r1 r0
FIT_RMS_LIMIT = 0.05     # a fit whose rms residual exceeds this fraction of Y_fs fails


class Limiter(NamedTuple):
    """L(v) = v / (1 + |v / full_scale|^sharpness)^(1 / sharpness), v and L in V
    differential: odd and rising, L(v) -> +-full_scale."""
    full_scale: float      # V, half the largest differential swing
    sharpness: float       # n, the knee's exponent
    gain: float            # the sweep's small-signal DC gain (V/V, from the open-circuit input)
    rms_error: float       # V, rms residual of the fit over the sweep

    def __call__(self, v):
        return _clip(np.asarray(v, dtype=float), self.full_scale, self.sharpness)


def _clip(v, full_scale, sharpness):
    return v / (1.0 + np.abs(v / full_scale) ** sharpness) ** (1.0 / sharpness)


def res_code(code):
    """The resistor bits {r1 r0} of a CTLE code {r1 r0 c2 c1 c0}, 0..3."""
    blocks.code_bits(code, 5)
    return int(code) >> 3


def fit_limiter(x, y):
    """Fit y = L(G x) to a DC transfer (x, y in V), G the small-signal DC gain and L the soft
    clip of Limiter. Raises ValueError on a sweep that is garbled (unequal, too short,
    non-finite, not rising through zero, no sign change), or whose fit misses by more than
    FIT_RMS_LIMIT of Y_fs rms."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 8:
        raise ValueError("DC transfer: x and y must be equal 1-D arrays of at least 8 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("DC transfer holds a non-finite value")
    if not (x.min() < 0 < x.max()):
        raise ValueError("DC transfer must sweep through zero")
    near = np.argsort(np.abs(x))[:4]
    slope = np.polyfit(x[near], y[near], 1)[0]
    if not slope > 0:
        raise ValueError(f"DC transfer does not rise through zero (slope {slope:.3g}): "
                         "inverted or dead")
    guess = (slope, float(np.max(np.abs(y))), 2.0)
    (gain, full_scale, sharpness), _ = curve_fit(
        lambda v, g, fs, n: _clip(g * v, fs, n), x, y, p0=guess,
        bounds=([0, 1e-6, 0.5], [np.inf, np.inf, 50.0]))
    rms = float(np.sqrt(np.mean((_clip(gain * x, full_scale, sharpness) - y) ** 2)))
    if rms > FIT_RMS_LIMIT * full_scale:
        raise ValueError(f"limiter fit misses the DC transfer by {rms * 1e3:.1f} mV rms "
                         f"(full scale {full_scale * 1e3:.1f} mV)")
    return Limiter(float(full_scale), float(sharpness), float(gain), rms)


def dc_deck(header, netlist, root=blocks.ROOT, data_prefix="y"):
    """The DC transfer deck: one sweep per resistor code, set by alter (capacitor bits 0). At DC
    the capacitor bank is open, so four sweeps cover all 32 codes."""
    vdd = blocks.header_vdd(header)
    lines = blocks._head("* lewvane model: front-end DC transfer per CTLE resistor code",
                         header, netlist, ["lw_ctle"], root)
    lines += [
        "* 100 ohm differential source of open-circuit voltage v(vin) about the termination's",
        "* common mode: DC-coupled, as the AC-coupled driver is once its coupling has settled.",
        "Vin vin 0 dc 0",
        "Esp sp0 vcm vin 0 0.5",
        "Esn sn0 vcm vin 0 -0.5",
        "Rsp sp0 padp 50",
        "Rsn sn0 padn 50",
        "Xpad padp padn vcm vdd 0 lw_pad_term",
        "Xinsh padp padn 0 vdd 0 lw_in_short",
        "Xctle padp padn cop con c0 c1 c2 r0 r1 vbn vdd 0 lw_ctle",
        "Xbuf cop con sp sn vbn vdd 0 lw_buf",
        "Xtrim sp sn vbn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lw_offset_dac",
        "Crp sp 0 {100*cwire*cscale}",
        "Crn sn 0 {100*cwire*cscale}",
    ]
    lines += blocks._sampler_load("sp", "sn", "")[0]
    for pin in blocks.CTLE_PINS:
        lines += blocks._pin_source(pin, 0)
    lines += [".options rshunt=1e9", ".control", "set wr_singlescale", "set wr_vecnames"]
    for res in range(RES_CODES):
        for pin, bit in zip(("r0", "r1"), blocks.code_bits(res, 2)):
            lines.append(f"alter V{pin} dc = {vdd if bit else 0:g}")
        lines += [f"dc Vin {-SWEEP_STOP:g} {SWEEP_STOP:g} {SWEEP_STEP:g}",
                  "let y = v(sp) - v(sn)",
                  f"wrdata {data_prefix}{res}.txt y"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(folder, header, netlist, root=blocks.ROOT):
    """Run the DC deck; return {res code: (x, y)} in V. Raises NgspiceError on a failed run, a
    missing or garbled table, or a sweep that stopped short."""
    blocks.run_ngspice(folder, "frontend_dc", dc_deck(header, netlist, root))
    out = {}
    for res in range(RES_CODES):
        x, y = blocks.read_table(os.path.join(folder, f"y{res}.txt"), 2)
        blocks.require_end(x[-1], SWEEP_STOP, f"DC sweep of resistor code {res}")
        if not x[0] <= -SWEEP_STOP * (1 - 1e-6):
            raise blocks.NgspiceError(f"DC sweep of resistor code {res} starts at {x[0]:g}")
        out[res] = (x, y)
    return out


def limiters(transfers):
    """{res code: Limiter} from {res code: (x, y)}; every resistor code must be there."""
    missing = [r for r in range(RES_CODES) if r not in transfers]
    if missing:
        raise ValueError(f"DC transfers lack resistor codes {missing}")
    return {r: fit_limiter(*transfers[r]) for r in range(RES_CODES)}


def limiter_for(code, by_res):
    """The limiter of a CTLE code, from {res code: Limiter}."""
    return by_res[res_code(code)]


def main(argv=None):
    ap = argparse.ArgumentParser(description="front-end DC transfer and its limiter fit at the "
                                             "environment's corner")
    ap.add_argument("--out", required=True, help="folder for the deck and frontend_dc.json")
    args = ap.parse_args(argv)
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(var) or not os.path.exists(os.environ[var]):
            sys.exit(f"frontend_dc: ${var} is not set or names no file")
    try:
        transfers = sweep(os.path.join(args.out, "frontend_dc"), os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"])
        fits = limiters(transfers)
    except (blocks.NgspiceError, ValueError) as err:
        sys.exit(f"frontend_dc: {err}")
    result = {}
    for res, lim in fits.items():
        print(f"fe_full_scale_mv_r{res} = {lim.full_scale * 1e3:.2f}")
        print(f"fe_sharpness_r{res} = {lim.sharpness:.3f}")
        print(f"fe_dc_gain_r{res} = {lim.gain:.4f}")
        print(f"fe_fit_rms_mv_r{res} = {lim.rms_error * 1e3:.3f}")
        x, y = transfers[res]
        result[str(res)] = {"full_scale_v": lim.full_scale, "sharpness": lim.sharpness,
                            "gain": lim.gain,
                            "rms_error_v": lim.rms_error, "x_v": x.tolist(), "y_v": y.tolist()}
    with open(os.path.join(args.out, "frontend_dc.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "by_res_code": result}, f,
                  indent=1)


if __name__ == "__main__":
    main()

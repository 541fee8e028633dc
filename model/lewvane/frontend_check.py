"""The model's eye against a transistor run of the front end.

PRBS7 through the bench channel, the pads, lw_ctle at one code and lw_buf into the sampler bus
and its load: the transistors' pattern eye against the limited model's at the same code.
"""

import os

import numpy as np

from lewvane import blocks, channel, measure

UI = 78.125e-12
T_DRIVER = 1e-9                 # pattern starts; legs at 0 V differential before
LEAD_BITS = 64                  # bits that fill the channel and the front end before the eye
PERIOD_BITS = 127               # one PRBS7 period: the model's periodic pattern eye
T_LINE = channel.ladder_fit()[1] + channel.TAU_LADDER
DELAY_RANGE = (T_LINE - 0.5e-9, T_LINE + 1.5e-9)
TSTEP = 4e-12                   # largest step: no sampler regenerates in this deck


def high_gain_code(resp, heights_mv, trained):
    """The high-gain code to check: of the CTLE codes with the most DC gain (within 1 % of the
    greatest at the lowest frequency of the AC runs, resp: {code: complex H}), the one whose
    limited model eye (heights_mv: {code: mV}) is tallest, the trained code left out: where the
    buffer limits hardest and a training on a linear model would be drawn. Raises where no such
    code has an open model eye."""
    gain = {int(c): abs(h[0]) for c, h in resp.items()}
    top = max(gain.values())
    group = [c for c in gain if gain[c] >= 0.99 * top and c != trained]
    open_codes = [c for c in group if heights_mv[c] > 0]
    if not open_codes:
        raise ValueError("no code of the most DC gain has an open model eye")
    return max(open_codes, key=lambda c: (heights_mv[c], -c))


def t_stop():
    return T_DRIVER + (LEAD_BITS + PERIOD_BITS) * UI + DELAY_RANGE[1] + 2 * UI


def deck(header, netlist, code, chan, drv, root=blocks.ROOT):
    lines = blocks._head(f"* lewvane model: transistor front end at CTLE code {code}", header,
                         netlist, ["lw_ctle"], root)
    lines += [f".include {chan}", f".include {drv}",
              "Xdrv txp txn lw_driver", "Xch txp txn padp padn lw_channel",
              "Xpad padp padn vcm vdd 0 lw_pad_term",
              "Xinsh padp padn 0 vdd 0 lw_in_short",
              "Xctle padp padn ctp ctn c0 c1 c2 r0 r1 vbn vdd 0 lw_ctle",
              "Xbuf ctp ctn sp sn vbn vdd 0 lw_buf",
              "Xtrim sp sn vbn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lw_offset_dac",
              "Cbusp sp 0 {100*cwire*cscale}", "Cbusn sn 0 {100*cwire*cscale}",
              "Cw_ct ctp 0 {cwire*cscale}", "Cw_cn ctn 0 {cwire*cscale}"]
    lines += blocks._sampler_load("sp", "sn", "")[0]
    for pin, bit in zip(blocks.CTLE_PINS, blocks.code_bits(code, 5)):
        lines += blocks._pin_source(pin, "{vdd}" if bit else 0)
    lines += [".options noopiter klu method=trap rshunt=1e9", ".control",
              f"tran 1p {t_stop():.6g} 0 {TSTEP:g}",
              "let tend = time[length(time) - 1]", "print tend",
              "let vdiff = v(sp) - v(sn)", "wrdata frontend.txt vdiff",
              ".endc", ".end", ""]
    return "\n".join(lines)


def transistor_eye(folder, header, netlist, code, root=blocks.ROOT):
    """The transistor front end's pattern eye at a CTLE code: measure.Eye over one PRBS7
    period after LEAD_BITS. Raises blocks.NgspiceError on a failed run."""
    os.makedirs(folder, exist_ok=True)
    bits = channel.prbs7(LEAD_BITS + PERIOD_BITS + int(np.ceil(DELAY_RANGE[1] / UI)) + 4)
    chan = os.path.join(folder, "channel.sp")
    drv = os.path.join(folder, "driver.sp")
    channel.write_spice(chan)
    channel.write_driver(drv, bits, T_DRIVER)
    log = blocks.run_ngspice(folder, "frontend", deck(header, netlist, code, chan, drv, root))
    blocks.require_end(blocks._value(log, "tend"), t_stop(), f"front-end run at code {code}")
    t, v = blocks.read_table(os.path.join(folder, "frontend.txt"), 2)
    sent = bits[LEAD_BITS:LEAD_BITS + PERIOD_BITS]
    return measure.eye(t, v, sent, UI, T_DRIVER + LEAD_BITS * UI, delay_range=DELAY_RANGE)


def error_pct(model_mv, transistor_mv):
    """The model's error against the transistors, % of the transistors' figure; raises where
    the transistors' figure is not positive (a closed eye cannot be compared)."""
    if not transistor_mv > 0:
        raise ValueError(f"transistor eye {transistor_mv} mV: closed, nothing to compare")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv

#!/usr/bin/env python3
"""The front end's offset before and after its trim: seeded threshold mismatch in lw_ctle (three
stages), lw_buf and lw_offset_dac."""

import os
import re
import sys
from typing import NamedTuple

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(os.path.dirname(BENCHES), "model"))

import mismatch  # noqa: E402
from lewvane import blocks  # noqa: E402
from lewvane.blocks import env  # noqa: E402

SEEDS = list(range(1, 33))
CODES = (0, 12, 26)      # the most DC gain, the trained code and a high-boost code, {r1 r0 c2 c1 c0}
TRIM_CODE = 16           # the CTLE register's reset code, at which training trims
TRIM_BITS = 6
TRIM_MAX = 2 ** TRIM_BITS - 1
PINS = ("c0", "c1", "c2", "r0", "r1")
V_STEP = 1e-3            # V, differential DC input of the two operating points (+ and -)
CHECK_DVT = 0.010        # V, delvtrand on the check chain's first-stage inp device
CHECK_TOLERANCE = 0.10
NOMINAL_LIMIT = 0.5e-3   # V, the nominal chain's input offset at most this far from 0


class BenchError(RuntimeError):
    """A simulation failed or a result is missing."""


def offsets(v_plus, v_minus, step=V_STEP):
    """Output offset (V at 0 V input), DC gain and input offset (V, the input that brings the
    output to 0 V) of each chain, from its differential outputs at inputs +step and -step.
    Raises on garbled values or a gain that is not positive."""
    vp, vm = np.asarray(v_plus, dtype=float), np.asarray(v_minus, dtype=float)
    if vp.shape != vm.shape or vp.ndim != 1 or len(vp) == 0:
        raise ValueError("the two operating points differ in length or are empty")
    if not (np.all(np.isfinite(vp)) and np.all(np.isfinite(vm))):
        raise ValueError("an output is not finite")
    gain = (vp - vm) / (2 * step)
    if not np.all(gain > 0):
        raise ValueError("a chain's DC gain is not positive (inverted or dead)")
    out = (vp + vm) / 2
    return out, gain, -out / gain


def trim_bits(code, bits=TRIM_BITS):
    """The DAC's pin levels (tp, tn), each a list of 0/1 from bit 0, for a signed trim code:
    a positive code raises outp - outn through tp, a negative one lowers it through tn."""
    if int(code) != code or abs(code) > 2 ** bits - 1:
        raise ValueError(f"trim code {code} out of range")
    mag = [(abs(int(code)) >> b) & 1 for b in range(bits)]
    zero = [0] * bits
    return (mag, zero) if code > 0 else (zero, mag)


def step_trim(shorted, limit=TRIM_MAX):
    """The training's trim on one chain: from code 0, the samplers' vote (the sign of the bus
    with the inputs shorted, shorted[code] in V) steps the code against it until the sign
    flips. Returns (code, at_limit); at_limit when the code reached +-limit with no flip."""
    def sign(code):
        if code not in shorted:
            raise ValueError(f"no shorted run at trim code {code}")
        value = float(shorted[code])
        if not np.isfinite(value):
            raise ValueError(f"the shorted bus at trim code {code} is not finite")
        return (value > 0) - (value < 0)

    first = sign(0)
    code = 0
    while first != 0 and sign(code) == first:
        if abs(code) == limit:
            return code, True
        code -= first
    return code, False


def parse_value(log, name):
    """The one value printed as `<name> = <v>` in an ngspice log."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} unreadable: {found[0]!r}") from None


def parse_outputs(log, n, tag):
    """The n values printed as `<tag><k> = <v>` in an ngspice log, in order of k."""
    values = {}
    for m in re.finditer(rf"^\s*{tag}(\d+)\s*=\s*(\S+)\s*$", log, re.M):
        k = int(m.group(1))
        if k in values:
            raise BenchError(f"{tag}{k} printed twice")
        try:
            values[k] = float(m.group(2))
        except ValueError:
            raise BenchError(f"{tag}{k} unreadable: {m.group(2)!r}") from None
    missing = [k for k in range(n) if k not in values]
    if missing:
        raise BenchError(f"{tag} missing for chains {missing}")
    return np.array([values[k] for k in range(n)])


def deck(header, netlist_path, subckts, chains, control, vdd, shared=True):
    """All chains in one deck, sharing one lw_bias, each driven from 2 x 50 ohm at the pads'
    common mode, with the input short and the offset DAC of lw_rx, and the control lines given.
    shared: every DAC on the pins of one signed code, the voltage of source Vtrim; otherwise
    each chain k on pins t<k>p<b>, t<k>n<b> of its own, set by the control lines. Besides the
    seeded chains, a nominal chain and a check chain whose first-stage inp device alone is
    shifted by CHECK_DVT test the method."""
    lines = ["lewvane frontend_offset: seeded CTLE, buffer and offset DAC", f".include {header}",
             f".include {netlist_path}"]
    lines += subckts
    lines += [".param vd = 0 pshort = 0", ".param " + " ".join(f"p{pin}=0" for pin in PINS),
              "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", "Xbias iref vbn vcm vdd 0 lw_bias",
              "Vshort short 0 {pshort*vdd}"]
    lines += [f"V{pin} {pin} 0 {{p{pin}*vdd}}" for pin in PINS]
    if shared:
        lines += ["* the code's bits from the voltage of Vtrim, so a DC sweep steps the code",
                  "Vtrim trim 0 0"]
        for side, cond in (("tp", "v(trim) > 0.5"), ("tn", "v(trim) < -0.5")):
            lines += [f"B{side}{b} {side}{b} 0 V = ({cond}) ? {vdd:g}*(floor(abs(v(trim))/"
                      f"{2 ** b}+0.001) - 2*floor(abs(v(trim))/{2 ** (b + 1)}+0.001)) : 0"
                      for b in range(TRIM_BITS)]
    for k, (stages, buf, dac) in enumerate(chains):
        lines += [f"Vip{k} ip{k} 0 {{0.6*vdd + vd/2}}", f"Vin{k} in{k} 0 {{0.6*vdd - vd/2}}",
                  f"Rip{k} ip{k} p{k} {{50*rscale}}", f"Rin{k} in{k} n{k} {{50*rscale}}"]
        nodes = [(f"p{k}", f"n{k}"), (f"a{k}p", f"a{k}n"), (f"b{k}p", f"b{k}n"),
                 (f"c{k}p", f"c{k}n")]
        for s, stage in enumerate(stages):
            (ip, inn), (op, on) = nodes[s], nodes[s + 1]
            lines.append(f"X{k}s{s} {ip} {inn} {op} {on} c0 c1 c2 r0 r1 vbn vdd 0 {stage}")
        lines += [f"X{k}b c{k}p c{k}n o{k}p o{k}n vbn vdd 0 {buf}",
                  f"X{k}sh p{k} n{k} short vdd 0 lw_in_short"]
        if shared:
            pins = [f"{side}{b}" for side in ("tp", "tn") for b in range(TRIM_BITS)]
        else:
            pins = [f"t{k}{side}{b}" for side in ("p", "n") for b in range(TRIM_BITS)]
            lines += [f"V{pin} {pin} 0 0" for pin in pins]
        lines += [f"X{k}d o{k}p o{k}n vbn {' '.join(pins)} vdd 0 {dac}"]
        lines += [f"Cw{k}{net} {net} 0 {{cwire*cscale}}"
                  for pair in nodes[1:] + [(f"o{k}p", f"o{k}n")] for net in pair]
    lines += [".options klu rshunt=1e9", ".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def _code_lines(code):
    return [f"alterparam p{pin} = {(code >> b) & 1}" for b, pin in enumerate(PINS)]


def _echo(n, tag):
    lines = []
    for k in range(n):
        lines += [f"let d = v(o{k}p) - v(o{k}n)", f'echo "{tag}_{k} = $&d"']
    return lines


def sweep_control(n, codes, limit=TRIM_MAX):
    """With the inputs shorted and the line idle: the short's residue of a V_STEP input (one
    operating point), then at each CTLE code the bus of every chain over trim codes
    -limit..limit (one DC sweep, written to sweep<code>.txt)."""
    lines = ["alterparam pshort = 1", f"alterparam vd = {V_STEP:g}", "reset", "op",
             "let d = v(p0) - v(n0)", 'echo "short_in = $&d"', "alterparam vd = 0"]
    for code in codes:
        lines += _code_lines(code) + ["reset", f"dc Vtrim {-limit} {limit} 1"]
        lines += [f"let d{k} = v(o{k}p) - v(o{k}n)" for k in range(n)]
        lines += [f"wrdata sweep{code:02d}.txt " + " ".join(f"d{k}" for k in range(n))]
    return lines


def offset_control(n, codes, vdd=None, trims=None):
    """Operating points at +V_STEP and -V_STEP at each CTLE code, the short open; trims:
    {code: each chain's trim code} for a deck of chains on pins of their own at supply vdd."""
    lines = ["alterparam pshort = 0"]
    for code in codes:
        lines += _code_lines(code)
        pins = []
        if trims is not None:
            # a reset undoes alter, so the pins are set after it
            for k, trim in enumerate(trims[code]):
                tp, tn = trim_bits(trim)
                pins += [f"alter Vt{k}{side}{b} dc = {vdd * bit:g}"
                         for side, bits in (("p", tp), ("n", tn)) for b, bit in enumerate(bits)]
        for sign, tag in ((1, "vp"), (-1, "vm")):
            lines += [f"alterparam vd = {sign * V_STEP:g}", "reset"] + pins + ["op"]
            lines += _echo(n, f"{tag}{code:02d}")
    return lines


def read_sweep(path, n, limit=TRIM_MAX):
    """{trim code: bus of each chain (V)} from a wrdata file of n vectors over -limit..limit."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{os.path.basename(path)}: {err}") from None
    codes = np.arange(-limit, limit + 1)
    if table.shape != (len(codes), 2 * n):
        raise BenchError(f"{os.path.basename(path)}: {table.shape} values, not "
                         f"{(len(codes), 2 * n)}")
    if not np.all(np.isfinite(table)) or not np.allclose(table[:, 0::2], codes[:, None]):
        raise BenchError(f"{os.path.basename(path)}: the sweep's codes or values are garbled")
    return {int(c): table[i, 1::2] for i, c in enumerate(codes)}


class CodeOffsets(NamedTuple):
    bus_mv: np.ndarray           # differential offset at the sampler bus, a seed each
    gain: np.ndarray             # DC gain, a seed each
    input_mv: np.ndarray         # input-referred offset, a seed each
    nominal_mv: float            # the nominal chain's input offset
    check_mv: float              # the check chain's input offset
    trimmed_mv: np.ndarray       # offset at the sampler bus at the trained trim code, a seed each


class Trim(NamedTuple):
    codes: list                  # the trim code each seed trained to
    at_limit: list               # seeds whose code reached the end with no flip
    lsb_mv: float                # the nominal chain's step at the bus, mean over the range


def code_offsets(log, n_chains, codes):
    """{code: (bus offset, gain, input offset)} in V from offset_control's lines."""
    result = {}
    for code in codes:
        vp = parse_outputs(log, n_chains, f"vp{code:02d}_")
        vm = parse_outputs(log, n_chains, f"vm{code:02d}_")
        result[code] = offsets(vp, vm)
    return result


def measure(folder, header, netlist_path, seeds=SEEDS, codes=CODES):
    """The front end's offsets over seeds at each of codes, before and after the training's
    trim at that code, from two decks in folder: ({code: CodeOffsets}, {code: Trim}, the
    short's residue of a differential input as a fraction). Raises BenchError when a run fails
    or a check chain is off."""
    os.makedirs(folder, exist_ok=True)
    blocks.write_spiceinit(folder)
    with open(netlist_path) as f:
        netlist = f.read()
    vdd = blocks.header_vdd(header)

    subckts, chains = [], []
    for seed in seeds:
        rng = np.random.default_rng(seed)
        stages = []
        for s in range(3):
            name = f"lw_ctle_stage_mc{seed}_{s}"
            subckts.append(mismatch.with_mismatch(netlist, "lw_ctle_stage", name, rng)[0])
            stages.append(name)
        buf = f"lw_buf_mc{seed}"
        subckts.append(mismatch.with_mismatch(netlist, "lw_buf", buf, rng)[0])
        dac = f"lw_offset_dac_mc{seed}"
        subckts.append(mismatch.with_mismatch(netlist, "lw_offset_dac", dac, rng)[0])
        chains.append((stages, buf, dac))
    chains.append((["lw_ctle_stage"] * 3, "lw_buf", "lw_offset_dac"))
    subckts.append(mismatch.check_copy(netlist, "lw_ctle_stage", "lw_ctle_stage_check", "inp",
                                       CHECK_DVT))
    chains.append((["lw_ctle_stage_check", "lw_ctle_stage", "lw_ctle_stage"], "lw_buf",
                   "lw_offset_dac"))
    n, n_chains = len(seeds), len(chains)

    # the shorted bus over the trim range at each code, then the offsets untrimmed
    control = sweep_control(n_chains, codes) + ["alter Vtrim dc = 0"]
    control += offset_control(n_chains, codes)
    log = blocks.run_ngspice(folder, "frontend_offset",
                   deck(header, netlist_path, subckts, chains, control, vdd))
    short_in = parse_value(log, "short_in")
    before = code_offsets(log, n_chains, codes)
    trims, trained = {}, {}
    for code in codes:
        shorted = read_sweep(os.path.join(folder, f"sweep{code:02d}.txt"), n_chains)
        steps = [step_trim({t: v[k] for t, v in shorted.items()}) for k in range(n_chains)]
        trained[code] = [c for c, _ in steps]
        nominal = np.array([shorted[t][n] for t in range(-TRIM_MAX, TRIM_MAX + 1)])
        lsb_mv = 1e3 * (nominal[-1] - nominal[0]) / (2 * TRIM_MAX)
        if not np.isfinite(lsb_mv):
            raise BenchError(f"code {code}: the nominal offset DAC's step is not finite")
        trims[code] = Trim(trained[code][:n], [seeds[k] for k in range(n) if steps[k][1]],
                           lsb_mv)

    # the offsets at each chain's trained code
    log = blocks.run_ngspice(folder, "frontend_offset_trimmed",
                   deck(header, netlist_path, subckts, chains,
                        offset_control(n_chains, codes, vdd, trained), vdd, shared=False))
    after = code_offsets(log, n_chains, codes)

    result = {}
    for code in codes:
        out, gain, inp = before[code]
        nominal_mv, check_mv = inp[n] * 1e3, inp[n + 1] * 1e3
        if abs(nominal_mv) > NOMINAL_LIMIT * 1e3:
            raise BenchError(f"code {code}: the nominal chain's offset is {nominal_mv:.3f} mV")
        if abs(check_mv + CHECK_DVT * 1e3) > CHECK_TOLERANCE * CHECK_DVT * 1e3:
            raise BenchError(f"code {code}: the check chain's offset is {check_mv:.3f} mV, not "
                             f"{-CHECK_DVT * 1e3:g} mV: delvtrand or the method is wrong")
        result[code] = CodeOffsets(out[:n] * 1e3, gain[:n], inp[:n] * 1e3, nominal_mv, check_mv,
                                   after[code][0][:n] * 1e3)
    return result, trims, short_in / V_STEP


def main():
    header = os.path.abspath(env("SIGNOFF_HEADER"))
    netlist_path = os.path.abspath(env("SIGNOFF_NETLIST"))
    folder = env("SIGNOFF_DIR")
    env("PDK_ROOT")
    rows, worst, worst_trimmed = [], 0.0, 0.0
    result, trims, short = measure(folder, header, netlist_path)
    print(f"short_residue_pct = {100 * short:.3f}")
    for code, r in result.items():
        trim = trims[code]
        bus_mean, bus_sigma = mismatch.mean_sigma(r.bus_mv)
        in_mean, in_sigma = mismatch.mean_sigma(r.input_mv)
        trim_mean, trim_sigma = mismatch.mean_sigma(r.trimmed_mv)
        print(f"input_offset_nominal_mv_code{code:02d} = {r.nominal_mv:.4f}")
        print(f"input_offset_check_mv_code{code:02d} = {r.check_mv:.4f}")
        print(f"dc_gain_db_code{code:02d} = {20 * np.log10(np.median(r.gain)):.3f}")
        print(f"bus_offset_mean_mv_code{code:02d} = {bus_mean:.4f}")
        print(f"bus_offset_sigma_mv_code{code:02d} = {bus_sigma:.4f}")
        print(f"input_offset_mean_mv_code{code:02d} = {in_mean:.4f}")
        print(f"input_offset_sigma_mv_code{code:02d} = {in_sigma:.4f}")
        print(f"trim_lsb_mv_code{code:02d} = {trim.lsb_mv:.4f}")
        print(f"trim_code_min_code{code:02d} = {min(trim.codes)}")
        print(f"trim_code_max_code{code:02d} = {max(trim.codes)}")
        print(f"trim_at_limit_code{code:02d} = {len(trim.at_limit)}")
        print(f"trimmed_offset_mean_mv_code{code:02d} = {trim_mean:.4f}")
        print(f"trimmed_offset_sigma_mv_code{code:02d} = {trim_sigma:.4f}")
        print(f"trimmed_offset_worst_mv_code{code:02d} = {np.max(np.abs(r.trimmed_mv)):.4f}")
        worst = max(worst, bus_sigma)
        worst_trimmed = max(worst_trimmed, trim_sigma)
        rows += [(seed, code, t, o, g, i, a) for seed, t, o, g, i, a in
                 zip(SEEDS, trim.codes, r.bus_mv, r.gain, r.input_mv, r.trimmed_mv)]
    with open(os.path.join(folder, "offsets.csv"), "w") as f:
        f.write("seed,ctle_code,trim_code,bus_offset_mv,dc_gain,input_offset_mv,trimmed_mv\n")
        f.writelines(f"{s},{c},{t},{o:.4f},{g:.4f},{i:.4f},{a:.4f}\n"
                     for s, c, t, o, g, i, a in rows)
    print(f"seeds = {len(SEEDS)}")
    print(f"offset_sigma_mv = {worst:.4f}")
    print(f"trimmed_offset_sigma_mv = {worst_trimmed:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.UnsetVariable, blocks.NgspiceError, mismatch.MismatchError,
            OSError, ValueError) as err:
        print(f"frontend_offset: {err}", file=sys.stderr)
        sys.exit(1)

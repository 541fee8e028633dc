#!/usr/bin/env python3
"""The front end's offset: seeded threshold mismatch in lw_ctle (three stages) and lw_buf."""

import os
import re
import subprocess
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
CODES = (0, 26)          # the most DC gain and a high-boost code, {r1 r0 c2 c1 c0}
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


def deck(header, netlist_path, subckts, chains, codes=CODES):
    """All chains in one deck, sharing one lw_bias, each driven from 2 x 50 ohm at the pads'
    common mode: for each code, operating points at +V_STEP and -V_STEP. Besides the seeded
    chains, a nominal chain and a check chain whose first-stage inp device alone is shifted by
    CHECK_DVT test the method."""
    lines = ["lewvane frontend_offset: seeded CTLE and buffer", f".include {header}",
             f".include {netlist_path}"]
    lines += subckts
    lines += [".param vd = 0", ".param " + " ".join(f"p{pin}=0" for pin in PINS),
              "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", "Xbias iref vbn vcm vdd 0 lw_bias"]
    lines += [f"V{pin} {pin} 0 {{p{pin}*vdd}}" for pin in PINS]
    for k, (stages, buf) in enumerate(chains):
        lines += [f"Vip{k} ip{k} 0 {{0.6*vdd + vd/2}}", f"Vin{k} in{k} 0 {{0.6*vdd - vd/2}}",
                  f"Rip{k} ip{k} p{k} {{50*rscale}}", f"Rin{k} in{k} n{k} {{50*rscale}}"]
        nodes = [(f"p{k}", f"n{k}"), (f"a{k}p", f"a{k}n"), (f"b{k}p", f"b{k}n"),
                 (f"c{k}p", f"c{k}n")]
        for s, stage in enumerate(stages):
            (ip, inn), (op, on) = nodes[s], nodes[s + 1]
            lines.append(f"X{k}s{s} {ip} {inn} {op} {on} c0 c1 c2 r0 r1 vbn vdd 0 {stage}")
        lines += [f"X{k}b c{k}p c{k}n o{k}p o{k}n vbn vdd 0 {buf}"]
        lines += [f"Cw{k}{net} {net} 0 {{cwire*cscale}}"
                  for pair in nodes[1:] + [(f"o{k}p", f"o{k}n")] for net in pair]
    lines += [".options klu rshunt=1e9", ".control"]
    for code in codes:
        for pin, bit in zip(PINS, [(code >> b) & 1 for b in range(5)]):
            lines.append(f"alterparam p{pin} = {bit}")
        for sign, tag in ((1, "vp"), (-1, "vm")):
            lines += [f"alterparam vd = {sign * V_STEP:g}", "reset", "op"]
            for k in range(len(chains)):
                lines += [f"let d = v(o{k}p) - v(o{k}n)", f'echo "{tag}{code:02d}_{k} = $&d"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class CodeOffsets(NamedTuple):
    bus_mv: np.ndarray           # differential offset at the sampler bus, a seed each
    gain: np.ndarray             # DC gain, a seed each
    input_mv: np.ndarray         # input-referred offset, a seed each
    nominal_mv: float            # the nominal chain's input offset
    check_mv: float              # the check chain's input offset


def measure(folder, header, netlist_path, seeds=SEEDS, codes=CODES):
    """The front end's offsets over seeds at each of codes, from one deck in folder:
    {code: CodeOffsets}. Raises BenchError when the run fails or a check chain is off."""
    os.makedirs(folder, exist_ok=True)
    blocks.write_spiceinit(folder)
    with open(netlist_path) as f:
        netlist = f.read()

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
        chains.append((stages, buf))
    chains.append((["lw_ctle_stage"] * 3, "lw_buf"))
    subckts.append(mismatch.check_copy(netlist, "lw_ctle_stage", "lw_ctle_stage_check", "inp",
                                       CHECK_DVT))
    chains.append((["lw_ctle_stage_check", "lw_ctle_stage", "lw_ctle_stage"], "lw_buf"))
    n = len(seeds)

    text = deck(header, netlist_path, subckts, chains, codes)
    with open(os.path.join(folder, "frontend_offset.sp"), "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", "frontend_offset.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    with open(os.path.join(folder, "frontend_offset.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exit code {proc.returncode}")
    bad = [ln for ln in log.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if bad:
        raise BenchError("ngspice reported errors: " + "; ".join(bad[:5]))

    result = {}
    for code in codes:
        vp = parse_outputs(log, len(chains), f"vp{code:02d}_")
        vm = parse_outputs(log, len(chains), f"vm{code:02d}_")
        out, gain, inp = offsets(vp, vm)
        nominal_mv, check_mv = inp[n] * 1e3, inp[n + 1] * 1e3
        if abs(nominal_mv) > NOMINAL_LIMIT * 1e3:
            raise BenchError(f"code {code}: the nominal chain's offset is {nominal_mv:.3f} mV")
        if abs(check_mv + CHECK_DVT * 1e3) > CHECK_TOLERANCE * CHECK_DVT * 1e3:
            raise BenchError(f"code {code}: the check chain's offset is {check_mv:.3f} mV, not "
                             f"{-CHECK_DVT * 1e3:g} mV: delvtrand or the method is wrong")
        result[code] = CodeOffsets(out[:n] * 1e3, gain[:n], inp[:n] * 1e3, nominal_mv, check_mv)
    return result


def main():
    header = os.path.abspath(env("SIGNOFF_HEADER"))
    netlist_path = os.path.abspath(env("SIGNOFF_NETLIST"))
    folder = env("SIGNOFF_DIR")
    env("PDK_ROOT")
    rows, worst = [], 0.0
    for code, r in measure(folder, header, netlist_path).items():
        print(f"input_offset_nominal_mv_code{code:02d} = {r.nominal_mv:.4f}")
        print(f"input_offset_check_mv_code{code:02d} = {r.check_mv:.4f}")
        bus_mean, bus_sigma = mismatch.mean_sigma(r.bus_mv)
        in_mean, in_sigma = mismatch.mean_sigma(r.input_mv)
        print(f"dc_gain_db_code{code:02d} = {20 * np.log10(np.median(r.gain)):.3f}")
        print(f"bus_offset_mean_mv_code{code:02d} = {bus_mean:.4f}")
        print(f"bus_offset_sigma_mv_code{code:02d} = {bus_sigma:.4f}")
        print(f"input_offset_mean_mv_code{code:02d} = {in_mean:.4f}")
        print(f"input_offset_sigma_mv_code{code:02d} = {in_sigma:.4f}")
        worst = max(worst, bus_sigma)
        rows += [(seed, code, o, g, i)
                 for seed, o, g, i in zip(SEEDS, r.bus_mv, r.gain, r.input_mv)]
    with open(os.path.join(folder, "offsets.csv"), "w") as f:
        f.write("seed,code,bus_offset_mv,dc_gain,input_offset_mv\n")
        f.writelines(f"{s},{c},{o:.4f},{g:.4f},{i:.4f}\n" for s, c, o, g, i in rows)
    print(f"seeds = {len(SEEDS)}")
    print(f"offset_sigma_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.UnsetVariable, blocks.NgspiceError, mismatch.MismatchError,
            OSError, ValueError) as err:
        print(f"frontend_offset: {err}", file=sys.stderr)
        sys.exit(1)

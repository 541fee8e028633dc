#!/usr/bin/env python3
"""The sampler mismatch bench: untrimmed input-referred offset of lw_sampler over fixed seeds."""

import os
import re
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(os.path.dirname(BENCHES), "model"))

import mismatch  # noqa: E402
from lewvane import blocks  # noqa: E402
from lewvane.blocks import env  # noqa: E402

SEEDS = list(range(1, 65))
VCM = 0.48               # V, inside the sampler bus's 0.45-0.52 V window
BRACKET = 0.040          # V, the search starts at +-BRACKET
STEPS = 10               # halvings: resolution 2 * BRACKET / 2**STEPS
T_CK = 30e-12            # s, clock inverter input falls from here ...
T_RAMP = 30e-12          # s, ... over this ramp (about 7 ps 20-80 % at the sampler's clock pin)
T_STOP = 250e-12         # s, the decision is read at the end
R_SOURCE = 300           # ohm a leg, the buffer's output impedance
CHECK_DVT = 0.010        # V, delvtrand on the check copy's inp device
CHECK_TOLERANCE = 0.10   # the check copy's offset within 10 % of -CHECK_DVT
NOMINAL_LIMIT = 0.5e-3   # V, the nominal copy's offset at most this far from 0


class BenchError(RuntimeError):
    """A simulation failed or a result is missing."""


def bisect_step(lo, hi, decisions):
    """One bisection step on each sampler's bracket [lo, hi] of its threshold, given the
    decisions at the midpoints (True: the sampler called the midpoint positive, so its
    threshold lies below it). Returns the new (lo, hi)."""
    lo, hi = np.asarray(lo, float), np.asarray(hi, float)
    decisions = np.asarray(decisions)
    if lo.shape != hi.shape or decisions.shape != lo.shape:
        raise ValueError("brackets and decisions differ in length")
    if decisions.dtype != bool:
        raise ValueError("decisions must be booleans")
    mid = (lo + hi) / 2
    return np.where(decisions, lo, mid), np.where(decisions, mid, hi)


def search(decide, n, bracket=BRACKET, steps=STEPS):
    """Thresholds of n comparators by bisection, every comparator stepping its own bracket.
    decide(v) takes an array of n differential inputs and returns n booleans (True: called
    positive). Returns (thresholds, resolution). Raises when a threshold lies at the bracket's
    end (outside it, or a comparator that never changes its mind)."""
    lo, hi = np.full(n, -bracket), np.full(n, bracket)
    for _ in range(steps):
        lo, hi = bisect_step(lo, hi, decide((lo + hi) / 2))
    resolution = 2 * bracket / 2 ** steps
    found = (lo + hi) / 2
    stuck = np.nonzero(np.abs(found) > bracket - resolution)[0]
    if len(stuck):
        raise BenchError(f"threshold at the bracket's end (+-{bracket * 1e3:g} mV) for "
                         f"comparators {stuck.tolist()}")
    return found, resolution


def parse_decisions(log, n, vdd):
    """The n decisions printed as `dec<k> = <v(outp) - v(outn)>` (V) in an ngspice log:
    True where outp is high. Raises on a missing, repeated, garbled or unresolved value
    (|outp - outn| under half the supply)."""
    values = {}
    for line in log.splitlines():
        m = re.match(r"\s*dec(\d+)\s*=\s*(\S+)\s*$", line)
        if m:
            k = int(m.group(1))
            if k in values:
                raise BenchError(f"decision {k} printed twice")
            try:
                values[k] = float(m.group(2))
            except ValueError:
                raise BenchError(f"decision {k} unreadable: {m.group(2)!r}") from None
    missing = [k for k in range(n) if k not in values]
    if missing:
        raise BenchError(f"decisions missing for samplers {missing}")
    d = np.array([values[k] for k in range(n)])
    if not np.all(np.isfinite(d)):
        raise BenchError("a decision is not a finite number")
    weak = np.nonzero(np.abs(d) < vdd / 2)[0]
    if len(weak):
        raise BenchError(f"samplers {weak.tolist()} unresolved at the end of the transient")
    return d > 0


def summary(offsets):
    """Mean, sample sigma and largest magnitude (with its sign) of a list of offsets."""
    mean, sigma = mismatch.mean_sigma(offsets)
    x = np.asarray(offsets, dtype=float)
    return mean, sigma, float(x[np.argmax(np.abs(x))])


def _transistor(name, d, g, s, b, model, nfin):
    area = nfin * 9.45e-16
    perim = 2 * (nfin * 27e-9 + 35e-9)
    return (f"{name} {d} {g} {s} {b} {model} l=2e-08 nfin={nfin} adej={area:.4g} "
            f"asej={area:.4g} pdej={perim:.4g} psej={perim:.4g}")


def deck(header, netlist_path, subckts, cells, vids):
    """One bisection step: a transient of every sampler (cells[k] is its subcircuit) with its
    differential input vids[k] (V)."""
    lines = ["lewvane sampler_mc: one bisection step", f".include {header}",
             f".include {netlist_path}"]
    lines += subckts
    lines += ["Vdd vdd 0 {vdd}",
              "* clock: every sampler has its own bench inverter (6 fins a side, as the kit's "
              "INVx2)",
              f"Vcki cki 0 pwl(0 {{vdd}} {T_CK:g} {{vdd}} {T_CK + T_RAMP:g} 0)"]
    for k, (cell, vid) in enumerate(zip(cells, vids)):
        lines += [_transistor(f"Nckn{k}", f"ck{k}", "cki", "0", "0", "nmos_lvt", 6),
                  _transistor(f"Nckp{k}", f"ck{k}", "cki", "vdd", "vdd", "pmos_lvt", 6),
                  f"Vp{k} sp{k} 0 dc {VCM + vid / 2:.9f}",
                  f"Vn{k} sn{k} 0 dc {VCM - vid / 2:.9f}",
                  f"Rp{k} sp{k} inp{k} {{{R_SOURCE}*rscale}}",
                  f"Rn{k} sn{k} inn{k} {{{R_SOURCE}*rscale}}",
                  f"Xs{k} inp{k} inn{k} ck{k} q{k} qb{k} vdd 0 {cell}"]
        lines += [f"Cw{net}{k} {net}{k} 0 {{cwire*cscale}}"
                  for net in ("ck", "inp", "inn", "q", "qb")]
    # every SR latch starts from a state, alternately one way and the other: from their
    # balanced point the operating point failed at ss and 0 C
    for k in range(len(cells)):
        hi, lo = (f"q{k}", f"qb{k}") if k % 2 == 0 else (f"qb{k}", f"q{k}")
        lines.append(f".nodeset v({hi})={{vdd}} v({lo})=0")
    lines += [".options method=gear", ".control", f"tran 1p {T_STOP:g} 0 1p",
              "let last = length(time) - 1", "let tend = time[last]", 'echo "tend = $&tend"']
    for k in range(len(cells)):
        lines += [f"let d = v(xs{k}.outp)[last] - v(xs{k}.outn)[last]", f'echo "dec{k} = $&d"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exit code {proc.returncode} on {name}.sp")
    bad = [ln for ln in log.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if bad:
        raise BenchError(f"ngspice reported errors on {name}.sp: " + "; ".join(bad[:5]))
    m = re.findall(r"^tend = (\S+)", log, re.M)
    if not m or not float(m[-1]) >= T_STOP * (1 - 1e-6):
        raise BenchError(f"{name}.sp stopped short of {T_STOP:g} s")
    return log


def measure_offsets(folder, header, netlist_path, vdd, seeds=SEEDS, floor=0.0):
    """Offsets (mV) of lw_sampler copies drawn with each of seeds, by bisection in folder, with
    the nominal and check copies beside them. Returns (offsets, nominal, check, resolution), all
    in mV. Raises BenchError when a run fails or a check copy is off by more than its limit
    plus floor (V, the transient's own spread of identical copies at the corner, which no
    smaller step removes)."""
    os.makedirs(folder, exist_ok=True)
    blocks.write_spiceinit(folder)
    with open(netlist_path) as f:
        netlist = f.read()

    subckts, cells = [], []
    for seed in seeds:
        text, _ = mismatch.with_mismatch(netlist, "lw_sampler", f"lw_sampler_mc{seed}",
                                         np.random.default_rng(seed))
        subckts.append(text)
        cells.append(f"lw_sampler_mc{seed}")
    cells.append("lw_sampler")
    subckts.append(mismatch.check_copy(netlist, "lw_sampler", "lw_sampler_check", "inp",
                                       CHECK_DVT))
    cells.append("lw_sampler_check")

    step = [0]

    def decide(vids):
        log = run(folder, f"step{step[0]:02d}", deck(header, netlist_path, subckts, cells, vids))
        step[0] += 1
        return parse_decisions(log, len(cells), vdd)

    found, resolution = search(decide, len(cells))
    offsets_mv = found[:len(seeds)] * 1e3
    nominal_mv, check_mv = found[len(seeds)] * 1e3, found[len(seeds) + 1] * 1e3
    if abs(nominal_mv) > (NOMINAL_LIMIT + floor) * 1e3:
        raise BenchError(f"the nominal sampler's offset is {nominal_mv:.3f} mV, not near 0")
    if abs(check_mv + CHECK_DVT * 1e3) > (CHECK_TOLERANCE * CHECK_DVT + floor) * 1e3:
        raise BenchError(f"the check sampler's offset is {check_mv:.3f} mV, not "
                         f"{-CHECK_DVT * 1e3:g} mV: delvtrand or the search is wrong")
    return offsets_mv.tolist(), nominal_mv, check_mv, resolution * 1e3


def main():
    header = os.path.abspath(env("SIGNOFF_HEADER"))
    netlist_path = os.path.abspath(env("SIGNOFF_NETLIST"))
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    env("PDK_ROOT")
    offsets_mv, nominal_mv, check_mv, resolution_mv = measure_offsets(folder, header,
                                                                      netlist_path, vdd)
    mean, sigma, largest = summary(offsets_mv)
    with open(os.path.join(folder, "offsets.csv"), "w") as f:
        f.write("seed,offset_mv\n")
        f.writelines(f"{seed},{os_mv:.4f}\n" for seed, os_mv in zip(SEEDS, offsets_mv))
    print(f"seeds = {len(SEEDS)}")
    print(f"resolution_mv = {resolution_mv:.4f}")
    print(f"offset_nominal_mv = {nominal_mv:.4f}")
    print(f"offset_check_mv = {check_mv:.4f}")
    print(f"offset_mean_mv = {mean:.4f}")
    print(f"offset_max_mv = {abs(largest):.4f}")
    print(f"offset_sigma_mv = {sigma:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.UnsetVariable, blocks.NgspiceError, mismatch.MismatchError,
            OSError, ValueError) as err:
        print(f"sampler_mc: {err}", file=sys.stderr)
        sys.exit(1)

"""The dco bench's phase runs: the lane's clock path with fixed-seed mismatch."""

import os
import re
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lewvane import blocks  # noqa: E402
import dco_measure  # noqa: E402
import mismatch  # noqa: E402

N_CELLS = 8
N_PHASES = 16
PHASE_TSTEP = 2e-12        # s: at 4 ps a sampler's decision collapsed ngspice's step at ff; at
                           # 3 ps a phase beat 0.3 ps over the settled periods (ff, seed 2)
F_TARGET = dco_measure.F_TARGET
PHASE_SETTLE = 3e-9        # s: at ff every phase sat within 0.1 ps of its settled place from 2.3 ns
PHASE_PERIODS = dco_measure.SETTLED_PERIODS
PHASE_SLOW = 0.9           # the slowest ring the window holds, against 1.6 GHz (2x wire load)
RETIME_LOADS = {"ckr0": 25e-15, "ckr4": 4e-15, "ckr12": 8e-15}   # F: retimer, detector, logic


def ring_level(cell_names, dac_name):
    """spice/lw_dco.sp with each instance on its own copy of its cell."""
    text = open(os.path.join(ROOT, "spice", "lw_dco.sp")).read()
    lines = []
    for line in text.splitlines():
        m = re.match(r"(Xc(\d+)\s.*\s)lw_dco_cell\s*$", line)
        if m:
            line = m.group(1) + cell_names[int(m.group(2))]
        elif re.match(r"Xdac\s.*\slw_fine_dac\s*$", line):
            line = re.sub(r"lw_fine_dac\s*$", dac_name, line)
        lines.append(line)
    level = "\n".join(lines) + "\n"
    if sum(name in level for name in cell_names) != N_CELLS or dac_name not in level:
        raise ValueError("spice/lw_dco.sp: could not place every ring instance on its copy")
    return level


def phase_deck(header, netlist, band, fine, seed, slow=PHASE_SLOW):
    """The clock path deck at one code; seed None runs the nominal cells. The window holds the
    settled periods of a ring down to slow x 1.6 GHz."""
    base = open(netlist).read()
    cells = [f"lw_dco_cell_m{k}" for k in range(N_CELLS)]
    convs = [f"lw_ck2cmos_m{p}" for p in range(N_PHASES)]
    extra = ""
    if seed is None:
        cells, convs, dac = ["lw_dco_cell"] * N_CELLS, ["lw_ck2cmos"] * N_PHASES, "lw_fine_dac"
    else:
        rng = np.random.default_rng(seed)
        for name in cells:
            extra += mismatch.with_mismatch(base, "lw_dco_cell", name, rng)[0] + "\n"
        dac = "lw_fine_dac_m"
        extra += mismatch.with_mismatch(base, "lw_fine_dac", dac, rng)[0] + "\n"
        for name in convs:
            extra += mismatch.with_mismatch(base, "lw_ck2cmos", name, rng)[0] + "\n"
    level = ring_level(cells, dac).replace(".subckt lw_dco ", ".subckt lw_dco_mc ")

    lines = [f"* dco_mc: clock phases at band {band} fine {fine}, seed {seed}",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             extra, level,
             "Vdd vdd 0 {vdd}",
             f"Iref vdd iref {blocks.IREF:g}",
             "Xbias iref vbn vcm vdd 0 lw_bias",
             "* shared sampler input at the buffer's output common mode, 300 ohm a leg",
             "Vdp dp_s 0 0.50", "Rdp dp_s dp 300",
             "Vdn dn_s 0 0.48", "Rdn dn_s dn 300"]
    pins = [f"b{k}" for k in range(blocks.BAND_BITS)] + [f"f{k}" for k in range(blocks.FINE_BITS)]
    bits = blocks.code_bits(band, blocks.BAND_BITS) + blocks.code_bits(fine, blocks.FINE_BITS)
    for pin, bit in zip(pins, bits):
        lines += blocks._pin_source(pin, "{vdd}" if bit else 0)
    ph = " ".join(f"php{k}" for k in range(8)) + " " + " ".join(f"phn{k}" for k in range(8))
    lines += blocks._pin_source("kick", 0)
    lines.append(f"Xdco {' '.join(pins)} kick vbn {ph} vdd 0 lw_dco_mc")
    lines += [f"Cw{n}{k} {n}{k} 0 {{cwire*cscale}}" for n in ("php", "phn") for k in range(8)]
    for p in range(N_PHASES):
        k = p % 8
        inp, inn = (f"php{k}", f"phn{k}") if p < 8 else (f"phn{k}", f"php{k}")
        lines += [f"Xck{p} {inp} {inn} ck{p} ckb{p} vdd 0 {convs[p]}",
                  f"Xs{p} dp dn ck{p} q{p} qb{p} vdd 0 lw_sampler",
                  f"Cq{p} q{p} 0 {{0.5f*cscale}}", f"Cqb{p} qb{p} 0 {{0.5f*cscale}}",
                  f"Cwck{p} ck{p} 0 {{cwire*cscale}}", f"Cwcb{p} ckb{p} 0 {{cwire*cscale}}"]
    ckb = " ".join(f"ckb{p}" for p in range(N_PHASES))
    lines.append(f"Xckd {ckb} ckr0 ckr4 ckr12 vdd 0 lw_ckdist")
    lines += [f"C{n} {n} 0 {{{c * 1e15:g}f*cscale}}" for n, c in RETIME_LOADS.items()]

    # Cell 0 is held apart for the operating point, because with mismatch gmin stepping otherwise
    # lands on the ring's common-mode latch. The samplers' latches start on alternate sides, as a
    # latch left at its metastable point collapses ngspice's time step.
    ic = ["v(php0)={0.6*vdd}", "v(phn0)=0"]
    ic += [f"v(q{p})={{{p % 2}*vdd}} v(qb{p})={{{1 - p % 2}*vdd}}" for p in range(N_PHASES)]
    lines.append(".ic " + " ".join(ic))
    tstop = round(PHASE_SETTLE + (PHASE_PERIODS + 1) / (slow * F_TARGET) + 0.1e-9, 12)
    lines += [".options klu method=trap rshunt=1e9", ".control",
              f"tran {PHASE_TSTEP:g} {tstop:g}",
              "let tend = time[length(time) - 1]", "print tend",
              "meas tran vdd_v find v(vdd) at=10p", "let vth = vdd_v/2"]
    lines += [f"meas tran s0_{n} when v(ck0)=$&vth rise={n + 1} td={PHASE_SETTLE:g}"
              for n in range(PHASE_PERIODS + 1)]
    lines += [f"meas tran s{p}_{n} when v(ck{p})=$&vth rise={n + 1} td=$&s0_0"
              for p in range(1, N_PHASES) for n in range(PHASE_PERIODS)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tstop


def run_phase_figures(folder, header, netlist, band, fine, seed, slow=PHASE_SLOW):
    """One phase run: a dict of errors (each phase's signed error in ps, scaled to 1.6 GHz and
    averaged over PHASE_PERIODS settled periods), period (their mean, s) and drift (ps, see
    dco_measure.settled_phase_errors_ps). A run whose operating point fails under KLU is run
    again with the sparse solver (seen at ss, seed 3)."""
    name = f"phases_{'nominal' if seed is None else f'seed{seed:02d}'}"
    deck, tstop = phase_deck(header, netlist, band, fine, seed, slow)
    try:
        log = blocks.run_ngspice(folder, name, deck)
    except blocks.NgspiceError:
        name += "_sparse"
        log = blocks.run_ngspice(folder, name, deck.replace(".options klu ", ".options sparse "))
    blocks.require_end(blocks._value(log, "tend"), tstop, f"run {name}")

    ck0 = [blocks._value(log, f"s0_{n}") for n in range(PHASE_PERIODS + 1)]
    settled = [[]] + [[blocks._value(log, f"s{p}_{n}") for n in range(PHASE_PERIODS)]
                      for p in range(1, N_PHASES)]
    try:
        return dco_measure.settled_phase_errors_ps(ck0, settled)
    except ValueError as err:
        raise ValueError(f"run {name}: {err}") from None


def run_phases(folder, header, netlist, band, fine, seed):
    """Signed phase errors (ps, scaled to 1.6 GHz, averaged over the settled periods) and the
    mean period (s) of one run."""
    figures = run_phase_figures(folder, header, netlist, band, fine, seed)
    return figures["errors"], figures["period"]

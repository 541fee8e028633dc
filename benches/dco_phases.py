"""The dco bench's phase runs: the lane's clock path with fixed-seed mismatch."""

import os
import re
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lewvane import blocks, raw  # noqa: E402
import dco_measure  # noqa: E402
import mismatch  # noqa: E402

N_CELLS = 8
N_PHASES = 16
PHASE_TSTEP = 2e-12        # s: at 4 ps a sampler's decision collapsed ngspice's step at ff; at
                           # 3 ps a phase beat 0.3 ps over the settled periods (ff, seed 2)
F_TARGET = dco_measure.F_TARGET
PHASE_SETTLE = 3e-9        # s: at ff every phase sat within 0.1 ps of its settled place from 2.3 ns
PHASE_SETTLE_WARM = 0.5e-9  # s: a seeded run's start-up from the nominal run's settled state;
                            # its first ck0 rise came at 0.58 to 0.61 ns, and its 16 periods
                            # from there sat within 0.05 ps of a cold start at every corner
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


def final_state(path):
    """The voltage of every circuit node at the last point of a transient raw file: {node: V}.
    A device's own internal nodes (named with #) are left to the operating point."""
    plot = raw.read_raw(path)
    state = {}
    for name, kind in plot.header["variables"]:
        m = re.fullmatch(r"v\((.+)\)", name, re.I)
        if kind == "voltage" and m and "#" not in m.group(1):
            state[m.group(1)] = float(plot.vectors[name][-1])
    if not state:
        raise raw.RawFileError(f"{path}: no node voltage")
    bad = [node for node, volts in state.items() if not np.isfinite(volts)]
    if bad:
        raise raw.RawFileError(f"{path}: node {bad[0]} ends on {state[bad[0]]}")
    return state


def state_ic(state, per_line=8):
    """.ic lines that hold every node of state at its voltage for the operating point."""
    held = [f"v({node})={volts:.9g}" for node, volts in state.items()]
    return [".ic " + " ".join(held[k:k + per_line]) for k in range(0, len(held), per_line)]


def phase_deck(header, netlist, band, fine, seed, slow=PHASE_SLOW, state=None, keep=None):
    """The clock path deck at one code; seed None runs the nominal cells. The window holds the
    settled periods of a ring down to slow x 1.6 GHz. With state ({node: V}, final_state) the
    run starts from those voltages after PHASE_SETTLE_WARM, otherwise from its cold start after
    PHASE_SETTLE; with keep (a file name) it writes its waveforms there as a binary raw file."""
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
    if state is None:
        ic = ["v(php0)={0.6*vdd}", "v(phn0)=0"]
        ic += [f"v(q{p})={{{p % 2}*vdd}} v(qb{p})={{{1 - p % 2}*vdd}}" for p in range(N_PHASES)]
        lines.append(".ic " + " ".join(ic))
        settle = PHASE_SETTLE
    else:
        lines += state_ic(state)
        settle = PHASE_SETTLE_WARM
    tstop = round(settle + (PHASE_PERIODS + 1) / (slow * F_TARGET) + 0.1e-9, 12)
    lines += [".options klu method=trap rshunt=1e9", ".control",
              f"tran {PHASE_TSTEP:g} {tstop:g}"]
    if keep:
        lines += ["set filetype=binary", f"write {keep}"]
    lines += ["let tend = time[length(time) - 1]", "print tend",
              "meas tran vdd_v find v(vdd) at=10p", "let vth = vdd_v/2"]
    lines += [f"meas tran s0_{n} when v(ck0)=$&vth rise={n + 1} td={settle:g}"
              for n in range(PHASE_PERIODS + 1)]
    lines += [f"meas tran s{p}_{n} when v(ck{p})=$&vth rise={n + 1} td=$&s0_0"
              for p in range(1, N_PHASES) for n in range(PHASE_PERIODS)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tstop


def _run_deck(folder, name, deck, tstop):
    """One phase deck; a run whose operating point fails under KLU is run again with the sparse
    solver (seen at ss, seed 3). Returns (log, the name that ran)."""
    try:
        log = blocks.run_ngspice(folder, name, deck)
    except blocks.NgspiceError:
        name += "_sparse"
        log = blocks.run_ngspice(folder, name, deck.replace(".options klu ", ".options sparse "))
    blocks.require_end(blocks._value(log, "tend"), tstop, f"run {name}")
    return log, name


def run_phase_figures(folder, header, netlist, band, fine, seed, slow=PHASE_SLOW, state=None,
                      keep_state=False):
    """One phase run: a dict of errors (each phase's signed error in ps, scaled to 1.6 GHz and
    averaged over PHASE_PERIODS settled periods), period (their mean, s) and drift (ps, see
    dco_measure.settled_phase_errors_ps). With state (the nominal run's final_state) the run
    starts from it; where its operating point fails there, it runs again from its cold start.
    With keep_state the dict also holds state, this run's own final_state."""
    name = f"phases_{'nominal' if seed is None else f'seed{seed:02d}'}"
    log = None
    if state is not None:
        deck, tstop = phase_deck(header, netlist, band, fine, seed, slow, state)
        try:
            log, ran = _run_deck(folder, name, deck, tstop)
            if "transient op" in log.lower():
                raise blocks.NgspiceError("the operating point fell back to a transient op")
        except blocks.NgspiceError as err:
            print(f"dco: run {name} failed from the nominal run's state, so it runs from its "
                  f"cold start: {str(err).splitlines()[0]}", file=sys.stderr)
            log, name = None, name + "_cold"
    if log is None:
        keep = name + ".raw" if keep_state else None
        deck, tstop = phase_deck(header, netlist, band, fine, seed, slow, keep=keep)
        log, ran = _run_deck(folder, name, deck, tstop)

    ck0 = [blocks._value(log, f"s0_{n}") for n in range(PHASE_PERIODS + 1)]
    settled = [[]] + [[blocks._value(log, f"s{p}_{n}") for n in range(PHASE_PERIODS)]
                      for p in range(1, N_PHASES)]
    try:
        figures = dco_measure.settled_phase_errors_ps(ck0, settled)
    except ValueError as err:
        raise ValueError(f"run {ran}: {err}") from None
    if keep_state:
        path = os.path.join(folder, keep)
        figures["state"] = final_state(path)
        os.remove(path)
    return figures


def run_phases(folder, header, netlist, band, fine, seed):
    """Signed phase errors (ps, scaled to 1.6 GHz, averaged over the settled periods) and the
    mean period (s) of one run."""
    figures = run_phase_figures(folder, header, netlist, band, fine, seed)
    return figures["errors"], figures["period"]

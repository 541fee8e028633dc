#!/usr/bin/env python3
"""The lane bench: PRBS7 through the bench channel and the whole transistor lane at one corner."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from typing import NamedTuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from lewvane import blocks, channel, measure, raw, rates, training  # noqa: E402

T_DRIVER = 1.0e-9                # pattern starts; legs at 0 V differential before
T_RELEASE = 6e-9                 # loop released once the ring's period has settled
N_WORDS = 127                    # 1016 bits: every PRBS7 bit through each data sampler
SETTLE_BAND = 0.1                # UI either side of the phase's drift line over the compared
                                 # words, about the harness's whole tracking swing; a loop still
                                 # pulling its integrator in leaves the band
T_ALIGN = 7.5e-9                 # the alignment run's least end
ALIGN_BITS = 19                  # bits through the channel to find its delay (from 13 bits on
                                 # it moved)
ALIGN_FIRST_BIT = 4              # bits before this one carry the driver's start
T_ARRIVAL = 1e-9                 # the loop is released no sooner than this after the first bit
                                 # reaches the samplers
IREF = 50e-6
DOMAINS = ("front", "clock", "sampler", "retime")   # lw_rx's supply pins vdd_<domain>
POWER_SUM_TOLERANCE = 0.01       # the domains' sum against the supply's total, a fraction
SENSE_OHM = 1e-3                 # each domain's sense resistor: 5 uV at 5 mA
ALIGN_WINDOW = (-0.5e-9, 1.5e-9)  # the channel's delay searched about the line's bulk delay: the
                                 # front end's own delay is under 1.5 ns
T_SETUP = 10e-12                 # the logic reads the detector this long before ck0's edge
TMAX = 4e-12                     # largest step, or STEP_PER_TAU x the samplers' fastest
STEP_PER_TAU = 1.4               # regeneration time constant where that is shorter: a
                                 # trapezoidal step of 2 tau on a regenerating latch is
                                 # singular, and tau moves about 20 % with the common mode
SAMPLER_VCM = (0.45, 0.55, 0.65)  # V, the probe's common modes: the buffer's output range
APERTURE_STEP = 20e-3            # V differential, the aperture probe's step (0.55 V common mode)
OP_TRIES = ((1e9, False), (1e8, False), (5e8, False), (1e8, True), (1e9, True))
                                 # operating point: rshunt (ohm from every node to ground,
                                 # 7 nA at most at vdd) and whether ring cell 0's outputs are
                                 # held apart, tried in turn; no one of them converges at every
                                 # corner
FINE_BITS = blocks.FINE_BITS     # fine[8:0]
RTL = ["lw_demux.sv", "lw_vote.sv", "lw_rate.sv", "lw_loopfilter.sv", "lw_cosim.sv"]
DATA_PHASES = range(1, 16, 2)    # D<i> on phase 2i + 1


class Line(NamedTuple):
    name: str
    rate_bps: float
    m: int                       # data samplers a bit
    train_rate: str              # the training's rate in the rate table; None: 12.8 Gb/s
    gains: rates.Gains           # the loop's gains at the rate
    loss_db: float = channel.LOSS_DB   # the bench line's loss at 6.4 GHz

    @property
    def ui(self):
        return 1 / self.rate_bps

    @property
    def t_ck(self):
        return rates.BITS_A_PERIOD * self.ui / self.m

    @property
    def centre_phases(self):
        """The sampler phases that take the bits' centres: D<0>, D<m>, ..."""
        return range(1, 16, 2 * self.m)

    @property
    def t_line(self):
        return channel.line_delay(self.loss_db)

    @property
    def channel_delay(self):
        return (self.t_line + ALIGN_WINDOW[0], self.t_line + ALIGN_WINDOW[1])

    @property
    def t_release(self):
        return max(T_RELEASE, T_DRIVER + self.t_line + T_ARRIVAL)

    @property
    def t_align(self):
        return max(T_ALIGN, self.t_release,
                   T_DRIVER + self.channel_delay[1]
                   + (ALIGN_FIRST_BIT + ALIGN_BITS + 1.5) * self.ui)


# the specification's rate, 10.3125 Gb/s trained at its rate, and 6.4 Gb/s at m = 2 on the
# 12.8 Gb/s training's ring and codes (the rate table's gains of m = 2)
LINES = {line.name: line for line in (
    Line("r12g8", 12.8e9, 1, None, rates.RESET),
    Line("r10g3125", 10.3125e9, 1, "r10g3125", rates.rate("r10g3125").gains),
    Line("r6g4", 6.4e9, 2, None, rates.rate("r6g25").gains),
)}


class Start(NamedTuple):
    gear: bool                   # the acquisition gear at release (the line's gains in full)
    fine: str                    # the training's figure the integrator starts from
    phase_error: float           # UI, the data later than the samplers at release
    allowance: int               # the most updates after release before comparison

    def gains(self, line):
        """lw_cosim's loop parameters but INIT_FINE (KI in 1/256 LSB)."""
        g = line.gains
        if self.gear:
            return dict(KP=g.kp, KP_ACQ=g.kp_acq, KI=g.ki, KI_ACQ=g.ki_acq, GEAR_LEN=g.gear)
        return dict(KP=g.kp, KP_ACQ=g.kp, KI=g.ki, KI_ACQ=g.ki, GEAR_LEN=0)


# the CI lane: a trained, settled loop, released in phase at the registers' tracking gains
# (no gear); released in phase, it has compared from the first update in every run, and one
# update more is simulated in case it has not
TRACK = Start(False, "dco_fine", 0.0, 1)
# the chip's acquisition: fcal's fine code, the registers' reset gains (GAIN_P 0x0802,
# GAIN_I 0x4010, GEAR 0x0020), half a UI from the bits' centres; settling within the gear's
# 32 updates and 8 more
ACQUIRE = Start(True, "fine_start", 0.5, 40)
# a lossy line: trained and released at the eye's centre, the gear on, the loop free to move
# to its own lock point; the gear's 32 updates and 16 more
SETTLE = Start(True, "dco_fine", 0.0, 48)
STARTS = {"track": TRACK, "acquire": ACQUIRE, "settle": SETTLE}


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set: run the lane through signoff")
    return value


def build_cosim(folder, gains, init_fine):
    """The loop's logic for d_cosim at the given gains, its integrator starting at init_fine."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    params = dict(gains, INIT_FINE=init_fine)
    args = (["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", "lw_cosim"]
            + [f"-G{k}={v}" for k, v in params.items()]
            + [os.path.join(ROOT, "rtl", f) for f in RTL])
    r = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    # vlnggen names its library after a .v source; with .sv sources it writes ".so"
    so = os.path.join(folder, ".so")
    if r.returncode != 0 or not os.path.exists(so):
        fail(f"the d_cosim build failed (see {folder}/build.log)")
    target = os.path.join(folder, "lw_cosim.so")
    os.replace(so, target)
    return target


def level_bits(code, n):
    return [(code >> k) & 1 for k in range(n)]


def fine_bus(prefix):
    """The fine code's nets MSB first, as the co-simulation's out vector orders them."""
    return " ".join(f"{prefix}{k}" for k in reversed(range(FINE_BITS)))


def one_sampler_deck(title, header, netlist, sources, control):
    """A deck of one lw_sampler clocked through a kit inverter (rising near 110 ps), its inputs
    sp and sn (set by the source lines given) behind 300 ohm, then the .control lines given."""
    return "\n".join([
        f"* lw_sampler {title}", f".include {header}", f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vcki cki 0 pwl(0 {vdd} 100p {vdd} 120p 0)",
        "Xcki 0 vdd cki ck INVx2_ASAP7_75t_L"] + list(sources) + [
        "Rip sp inp {300*rscale}", "Rin sn inn {300*rscale}",
        "Xs inp inn ck q qb vdd 0 lw_sampler",
        ".options klu method=trap rshunt=1e9", ".control"] + list(control) + [
        ".endc", ".end", ""])


def sampler_tau(folder, header, netlist, vdd):
    """The samplers' fastest regeneration time constant (s) at the corner: one lw_sampler
    deciding 10 uV at each common mode of SAMPLER_VCM, clocked through a kit inverter, its
    inputs behind 300 ohm; the least of the three."""
    taus = []
    for k, vcm in enumerate(SAMPLER_VCM):
        deck = one_sampler_deck(
            "regeneration", header, netlist,
            [f"Vip sp 0 {vcm + 5e-6:.6f}", f"Vin sn 0 {vcm - 5e-6:.6f}"],
            ["tran 0.02p 250p 0 0.02p", "let dd = v(xs.outp) - v(xs.outn)",
             f"wrdata regen{k}.txt dd"])
        blocks.run_ngspice(folder, f"regen{k}", deck)
        t, dd = blocks.read_table(os.path.join(folder, f"regen{k}.txt"), 2)
        blocks.require_end(t[-1], 250e-12, "the sampler's regeneration run")
        taus.append(measure.regeneration_tau(t, dd))
    return min(taus)


def sampler_aperture(folder, header, netlist, vdd):
    """Time (s) from the sampler clock's rise through vdd/2 to the instant at which the sampler
    takes its input: one lw_sampler clocked through a kit inverter, inputs behind 300 ohm, a
    20 mV differential step from minus to plus; the step's midpoint at which the decision
    flips, by bisection."""
    runs = []

    def decide(t_step):
        k = len(runs)
        lo, hi = SAMPLER_VCM[1] - APERTURE_STEP / 4, SAMPLER_VCM[1] + APERTURE_STEP / 4
        t0, t1 = t_step - 2.5e-12, t_step + 2.5e-12
        deck = one_sampler_deck(
            "aperture", header, netlist,
            [f"Vip sp 0 pwl(0 {lo:.6f} {t0:.6g} {lo:.6f} {t1:.6g} {hi:.6f})",
             f"Vin sn 0 pwl(0 {hi:.6f} {t0:.6g} {hi:.6f} {t1:.6g} {lo:.6f})"],
            ["tran 0.05p 250p 0 0.05p", "meas tran tck when v(ck)={vdd/2} rise=1",
             "let dd = v(xs.outp) - v(xs.outn)", "let tend = time[length(time) - 1]",
             "let ddend = dd[length(dd) - 1]", "print tend", "print ddend"])
        log = blocks.run_ngspice(folder, f"aperture{k}", deck)
        blocks.require_end(blocks._value(log, "tend"), 250e-12, "the sampler's aperture run")
        decision = blocks._value(log, "ddend")
        if abs(decision) < 0.5 * vdd:
            raise measure.MeasurementError(f"aperture run {k}: the sampler did not decide")
        runs.append(blocks._value(log, "tck"))
        return decision > 0

    t_flip = measure.flip_point(decide, 60e-12, 160e-12, 0.2e-12)
    if max(runs) - min(runs) > 0.1e-12:
        raise measure.MeasurementError("the aperture runs' clock edges differ")
    return t_flip - runs[0]


def deck(corner, vdd, header, netlist, chan, drv, cosim, codes, t_stop, tmax, rshunt,
         ring_apart, t_release=T_RELEASE):
    """The whole lane deck at one corner."""
    c = level_bits(codes["ctle_code"], 5)          # {r1 r0 c2 c1 c0}
    b = level_bits(codes["dco_band"], 5)
    lines = [f"Lewvane lane, corner {corner} (written by benches/lane.py)",
             f".include {header}", f".include {netlist}"]
    for lvl in ("lw_ctle.sp", "lw_dco.sp", "lw_rx.sp"):
        lines.append(f".include {os.path.join(ROOT, 'spice', lvl)}")
    lines += [f".include {chan}", f".include {drv}", "",
              "* vdd feeds every block of the lane, each supply domain through a sense resistor of",
              "* its own (below the lane); vddl the kit buffers that stand for the logic's output",
              "* drivers",
              "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
              "* IREF is drawn through the front end's sensor, beside the bias that takes it",
              f"Iref vdd_front iref {IREF:g}",
              "Xdrv txp txn lw_driver", "Xch txp txn padp padn lw_channel",
              "* training's codes as static levels"]
    for name, v in zip(["c0", "c1", "c2", "r0", "r1"], c):
        lines.append(f"V{name} {name} 0 {{{'vdd' if v else '0'}}}")
    for k, v in enumerate(b):
        lines.append(f"Vb{k} b{k} 0 {{{'vdd' if v else '0'}}}")
    lines += ["* kick held low: the ring starts from its usual initial state, as the dco_start "
              "bench allows", "Vkick kick 0 0",
              "* the inputs' short open and the offset trim at code 0: the lane's devices carry",
              "* no mismatch, and the nominal front end's offset is far below one trim step",
              "Vshort short 0 0"] + [f"V{side}{k} {side}{k} 0 0" for side in ("tp", "tn")
                                     for k in range(6)] + [
              "Xrx padp padn iref c0 c1 c2 r0 r1 b0 b1 b2 b3 b4 "
              + " ".join(f"f{k}" for k in range(FINE_BITS)) + " kick",
              "+ short " + " ".join(f"tp{k}" for k in range(6)) + " "
              + " ".join(f"tn{k}" for k in range(6)),
              "+ " + " ".join(f"d{i}" for i in range(8)),
              "+ " + " ".join(f"up{i}" for i in range(8)),
              "+ " + " ".join(f"dn{i}" for i in range(8)),
              "+ ck0 " + " ".join(f"vdd_{d}" for d in DOMAINS) + " 0 lw_rx",
              "* 1 mohm, not 0 V sources: with four more branch equations the time step collapsed",
              "* at 3 ns of the alignment run at ff"] + [
              f"R{d} vdd vdd_{d} {SENSE_OHM:g}" for d in DOMAINS] + ["",
              "* the loop's logic in d_cosim: ck0 and the detector's words in, fine out",
              f"Vrst rstg 0 pwl(0 {{vdd}} {t_release:.6g} {{vdd}} {t_release + 20e-12:.6g} 0)",
              "Rrst rstg rstv {50*rscale}",
              ".model lw_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 "
              "fall_delay=1e-12)",
              ".model lw_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
              "t_rise=10e-12 t_fall=10e-12)",
              f".model lw_loop d_cosim(simulation=\"{cosim}\" delay=10e-12)",
              "Ack [ck0 rstv] [ckd rstd] lw_adc",
              "Ad [d7 d6 d5 d4 d3 d2 d1 d0] [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] lw_adc",
              "Aup [up7 up6 up5 up4 up3 up2 up1 up0] [du7 du6 du5 du4 du3 du2 du1 du0] lw_adc",
              "Adn [dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] [dn7d dn6d dn5d dn4d dn3d dn2d dn1d dn0d] "
              "lw_adc",
              "Aloop [ckd rstd dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 du7 du6 du5 du4 du3 du2 du1 du0",
              "+ dn7d dn6d dn5d dn4d dn3d dn2d dn1d dn0d]",
              f"+ [{fine_bus('fd')} vud vdd_d updd] lw_loop",
              f"Afine [{fine_bus('fd')} vud vdd_d updd]",
              f"+ [{fine_bus('fa')} vote_up vote_dn upd] lw_dac"]
    # kit BUFx4 cells stand for the logic's fine-code drivers (their netlist comes in with
    # lw_ckdist); 200 ohm and 5 fF ahead of each: a bridge's ideal edge straight onto the kit
    # cell's extracted input held the step near 10 fs
    for k in range(FINE_BITS):
        lines.append(f"Rfb{k} fa{k} fb{k} {{200*rscale}}")
        lines.append(f"Cfb{k} fb{k} 0 {{5f*cscale}}")
        lines.append(f"Xfb{k} 0 vddl fb{k} f{k} BUFx4_ASAP7_75t_L")
    # the operating point starts from decided samplers, alternately one way and the other: from
    # their metastable point it failed at tt, and Newton diverged as they regenerated
    lines.append("")
    for p in range(16):
        hi, lo = ("outp", "outn") if p % 2 else ("outn", "outp")
        lines.append(f".nodeset v(xrx.xsa{p}.{hi})={vdd:g} v(xrx.xsa{p}.{lo})=0")
    if ring_apart:
        # ring cell 0 held apart for the operating point, so the ring starts from that imbalance
        # and not from its balanced point, where gmin stepping fails (ff)
        lines.append(f".ic v(xrx.php0)={0.6 * vdd:g} v(xrx.phn0)=0")
    save = (["v(xrx.sp)", "v(xrx.sn)", "v(ck0)", "v(vote_up)", "v(vote_dn)", "v(upd)", "i(vdd)",
             "v(xrx.s1)"] + [f"@r{d}[i]" for d in DOMAINS]
            + [f"v(xrx.cks{p})" for p in DATA_PHASES]
            + [f"v({n}{i})" for n in ("d", "up", "dn") for i in range(8)]
            + [f"v(f{k})" for k in range(FINE_BITS)])
    # KLU: the default sparse solver stalls with the XSPICE bridges beside BSIM-CMG devices.
    # rshunt gives every node, the OSDI devices' internal thermal nodes among them, a DC path
    # (first_clean_run picks its value). The largest step stays
    # below the samplers' regeneration time (sampler_tau): the step control does not see the
    # devices' femtocoulomb charges, and a longer step lets Newton diverge as a sampler
    # decides. xtrtol in the start-up file keeps trtol at 7 beside XSPICE elements.
    lines += ["", f".options klu method=trap rshunt={rshunt:g}",
              ".save " + " ".join(save), f".tran 1p {t_stop:.9g} 0 {tmax:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    """Runs one deck in folder; returns (CPU s, wall s, the first line of the log that voids
    the run or None)."""
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset filetype=binary\nset xtrtol=7\nset ng_nomodcheck\n"
                f"set norefvalue\nosdi {blocks.osdi_path()}\n")
    before = os.times()
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "-r", name + ".raw", "-o", name + ".log", name + ".sp"],
                       cwd=folder)
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    log = open(os.path.join(folder, name + ".log"), errors="replace").read()
    if r.returncode != 0:
        return cpu, time.time() - t0, f"ngspice exited {r.returncode}"
    # ngspice can stop a run and still exit 0; an operating point found only by its transient
    # fallback started from zero and left the coupling capacitors uncharged
    m = re.search(r"^.*(?:^\s*Error|[Ee]rror:|aborted|[Tt]imestep too small|Transient op started)"
                  r".*$", log, re.M)
    return cpu, time.time() - t0, m.group(0).strip() if m else None


def first_clean_run(folder, name, stop, make_deck):
    """Runs the deck to stop with each operating-point setting of OP_TRIES in turn until one
    runs clean. Returns (rshunt, ring_apart, CPU s of every try, wall s of the clean one); fails
    when none does."""
    problems, cpu = [], 0.0
    for rshunt, ring_apart in OP_TRIES:
        used, wall, problem = ngspice(folder, name, make_deck(rshunt, ring_apart, stop))
        cpu += used
        if problem is None:
            return rshunt, ring_apart, cpu, wall
        problems.append(f"{rshunt:g} ohm{', ring cell 0 held' if ring_apart else ''}: {problem}")
    fail("no clean run (" + "; ".join(problems) + f"; see {folder}/{name}.log)")


def raw_vectors(folder, name):
    """A lookup of the vectors of folder/name (a raw file) by name, any case; it raises
    MeasurementError on a vector that the file lacks."""
    v = raw.read_raw(os.path.join(folder, name)).vectors
    names = {k.lower(): k for k in v}

    def vec(vector):
        key = names.get(vector.lower())
        if key is None:
            raise measure.MeasurementError(f"vector {vector} is missing from {name}")
        return np.asarray(v[key])
    return vec


def data_decisions(t, vec, vdd, aperture, phases):
    """The instants (s, in time order) at which the samplers of the given phases (the bits'
    centres) take their input: their clock edges plus the sampler's aperture delay."""
    return aperture + np.sort(np.concatenate([
        measure.crossings(t, vec(f"v(xrx.cks{p})"), vdd / 2, 0.2 * vdd, "rising")
        for p in phases]))


def align(folder, bits_tx, vdd, aperture, line):
    """The driver's shift (s) that puts the centre samplers' decisions at the centres of the
    bits, as a trained, locked loop holds them, from the run of the deck to the line's
    alignment end (align.raw): the channel's delay from the eye over the bits that have
    arrived, searched about the line's bulk delay, the centre samplers' clock edges over the
    last period before the loop's release."""
    ui, t_align = line.ui, line.t_align
    try:
        vec = raw_vectors(folder, "align.raw")
        t = vec("time")
        raw.check_end(t, t_align)
        diff = vec("v(xrx.sp)") - vec("v(xrx.sn)")
        last = int((t_align - T_DRIVER - line.channel_delay[1]) / ui) - 1
        if last - ALIGN_FIRST_BIT < ALIGN_BITS:
            raise measure.MeasurementError(f"{last - ALIGN_FIRST_BIT} bits through the channel "
                                           f"by {t_align * 1e9:.2f} ns, {ALIGN_BITS} needed")
        bits = bits_tx[ALIGN_FIRST_BIT:last]
        e = measure.eye(t, diff, bits, ui, T_DRIVER + ALIGN_FIRST_BIT * ui,
                        delay_range=line.channel_delay)
        instants = data_decisions(t, vec, vdd, aperture, line.centre_phases)
        instants = instants[(instants >= line.t_release - line.t_ck)
                            & (instants < line.t_release)]
        shift = measure.alignment_shift(instants, T_DRIVER, e.delay, ui)
    except (measure.MeasurementError, raw.RawFileError) as exc:
        fail(f"alignment: {exc}")
    print(f"align_delay_ns = {e.delay * 1e9:.4f}")
    print(f"align_edges = {instants.size}")
    return shift


def loop_latency(t, vec, vdd, edges, up_words, dn_words, votes, upd_times, t_ck):
    """Median and greatest time (s) from a word's first sample to the fine code it moves.

    The word registered on ck0 edge k holds D<0>'s decision from the cks1 edge m periods
    earlier (m found by matching d0 with the sampler's output); each update's vote comes from
    the pair of words L updates earlier (L and the pair's parity found by matching the logic's
    votes with the words' UP and DN counts); the fine pins move right after the update.
    """
    cks1 = measure.crossings(t, vec("v(xrx.cks1)"), vdd / 2, 0.2 * vdd, "rising")
    cks1 = cks1[cks1 + t_ck / 2 <= t[-1]]
    decided = measure.sample_levels(t, [vec("v(xrx.s1)")], cks1 + t_ck / 2, vdd)[:, 0]
    d0 = measure.sample_levels(t, [vec("v(d0)")], edges + t_ck - T_SETUP, vdd)[:, 0]
    last = np.searchsorted(cks1, edges, side="left") - 1
    keep = last >= 0
    m, _ = measure.best_lag(decided[last[keep]], d0[keep], 4)
    first_sample = np.full(edges.size, np.nan)
    idx = last - m
    ok = keep & (idx >= 0)
    first_sample[ok] = cks1[idx[ok]] - t_ck / 16

    best = None
    for parity in (0, 1):
        pv = measure.pair_votes(up_words, dn_words, parity)
        newer = edges[parity + 1:parity + 1 + 2 * pv.size:2] + t_ck   # captured by the logic
        at = np.searchsorted(newer, upd_times, side="right") - 1
        use = at >= 0
        lag, score = measure.best_lag(pv[at[use]], votes[use], 6)
        if best is None or score > best[2]:
            best = (parity, lag, score, at, use)
    parity, lag, score, at, use = best
    if score < 0.9:
        raise measure.MeasurementError(f"the logic's votes match the words' UP/DN counts on "
                                       f"only {score:.0%} of the updates")
    pins = np.concatenate([measure.crossings(t, vec(f"v(f{k})"), vdd / 2, 0.2 * vdd, "both")
                           for k in range(FINE_BITS)])
    moved = measure.first_change_after(pins, upd_times - 0.1e-9, 0.5e-9)
    lat = []
    for n in np.flatnonzero(use):
        q = at[n] - lag
        if votes[n] == 0 or q < 0 or np.isnan(moved[n]):
            continue
        older = parity + 2 * q
        if older < edges.size and np.isfinite(first_sample[older]):
            lat.append(moved[n] - first_sample[older])
    if len(lat) < 8:
        raise measure.MeasurementError(f"only {len(lat)} updates moved the fine code")
    return float(np.median(lat)), float(np.max(lat))


def eye_at_data_phase(t, v, vec, vdd, bits_tx, t_first, delay, t0, t1, aperture, line):
    """Eye about 0 V where the centre samplers take their input (their clock edges plus the
    aperture delay) over [t0, t1): twice the smaller of the lowest one and the highest zero's
    distance below 0 V (negative where a sample lies on the wrong side of 0 V)."""
    instants = data_decisions(t, vec, vdd, aperture, line.centre_phases)
    instants = instants[(instants >= t0) & (instants < t1)]
    k = np.floor((instants - t_first - delay) / line.ui).astype(int)
    inside = (k >= 0) & (k < len(bits_tx))
    if np.count_nonzero(inside) < 64:
        raise measure.MeasurementError("fewer than 64 data-sampler edges over the eye's bits")
    x = np.interp(instants[inside], t, v)
    b = np.asarray(bits_tx)[k[inside]]
    if b.min() == b.max():
        raise measure.MeasurementError("the data samplers saw one level only")
    return 2 * min(x[b == 1].min(), -x[b == 0].max())


def wrap(phase):
    """A phase (UI) brought into [-0.5, 0.5)."""
    return (phase + 0.5) % 1.0 - 0.5


def lock_offset(instants, t_first, delay, ui):
    """The centre samplers' decisions against the eye's centre (UI in [-0.5, 0.5), > 0 where
    they fall late): the eye's centre for bit k at t_first + delay + (k + 0.5) ui."""
    return float(wrap(measure.alignment_shift(instants, t_first, delay, ui) / ui))


def model_error_pct(model, transistors):
    """The model's figure against the transistors' in % of the transistors'; None where the
    transistors' figure is zero (a closed eye), which no percentage measures."""
    if transistors == 0:
        return None
    return abs(model - transistors) / abs(transistors) * 100


def measure_lane(folder, bits_tx, t_driver, codes, vdd, n_words, model_eye, aperture, start,
                 line):
    ui, t_ck, m = line.ui, line.t_ck, line.m
    vec = raw_vectors(folder, "lane.raw")
    t = vec("time")
    diff = vec("v(xrx.sp)") - vec("v(xrx.sn)")
    votes, upd_times = measure.update_votes(t, vec("v(upd)"), vec("v(vote_up)"),
                                            vec("v(vote_dn)"), vdd)
    after = upd_times >= line.t_release
    first = int(np.argmax(after))
    if not after.any() or first + start.allowance >= upd_times.size:
        raise measure.MeasurementError("the loop made too few updates after its release")

    # words as the logic captures them: read just before the next ck0 edge
    nets = {n: [vec(f"v({n}{i})") for i in range(8)] for n in ("d", "up", "dn")}
    ck0 = vec("v(ck0)")
    words, edges = measure.sample_words(t, ck0, nets["d"], vdd, delay=t_ck - T_SETUP,
                                        t_start=line.t_release)
    if m == 1:
        ups = measure.sample_levels(t, nets["up"], edges + t_ck - T_SETUP, vdd)
        dns = measure.sample_levels(t, nets["dn"], edges + t_ck - T_SETUP, vdd)
    else:
        ups, dns = measure.decimated_updn(words, m)

    # comparison starts at the first update from which the phase has settled; the phase at
    # release is -phase_error against the bits' centres
    candidates = np.searchsorted(edges, upd_times[first:first + start.allowance + 1])
    released = measure.edge_phase(edges, t_ck, ui) - start.phase_error
    np.savetxt(os.path.join(folder, "lane_phase.txt"), np.column_stack([edges, released]),
               header="ck0 edge (s), phase against the bits' centres from release (UI)")
    n_start = measure.settled_start(released, candidates, n_words, SETTLE_BAND)
    t_cmp = upd_times[first + n_start]
    w0 = int(candidates[n_start])
    span = slice(w0, w0 + n_words)
    rx = measure.words_to_bits(words[span][:, ::m])
    cmp = measure.compare_bits(rx, channel.prbs7(127))
    t_end = edges[w0 + n_words - 1] + t_ck

    phase = measure.clock_phase(edges[span], t_ck, ui)
    latency, latency_max = loop_latency(t, vec, vdd, edges, ups, dns, votes[after],
                                        upd_times[after], t_ck)
    in_span = (upd_times >= t_cmp) & (upd_times < t_end)
    fine = measure.sample_codes(t, [vec(f"v(f{k})") for k in range(FINE_BITS)],
                                upd_times[in_span] + t_ck / 2, vdd)

    # the compared bits at the sampler inputs: rx[k] is pattern bit (k + offset) mod 127, and
    # the word registered at ck0 edge w was sampled about two periods before it
    est = (edges[w0] - 2 * t_ck - t_driver - line.t_line - 0.15e-9) / ui
    j0 = cmp.offset + 127 * int(round((est - cmp.offset) / 127))
    if j0 < 0 or j0 + cmp.bits > len(bits_tx):
        raise measure.MeasurementError(f"compared bits map to driver bits {j0}.. outside the "
                                       "pattern sent")
    sent = bits_tx[j0:j0 + cmp.bits]
    e = measure.eye(t, diff, sent, ui, t_driver + j0 * ui, delay_range=line.channel_delay)
    t_eye0 = t_driver + j0 * ui + e.delay
    eye0 = eye_at_data_phase(t, diff, vec, vdd, sent, t_driver + j0 * ui, e.delay, t_eye0,
                             t_eye0 + cmp.bits * ui, aperture, line)
    centres = data_decisions(t, vec, vdd, aperture, line.centre_phases)
    centres = centres[(centres >= t_eye0) & (centres < t_eye0 + cmp.bits * ui)]
    offset = lock_offset(centres, t_driver + j0 * ui, e.delay, ui)
    mean = measure.mean_differential(t, diff, t_eye0, t_eye0 + cmp.bits * ui)
    energy = measure.energy_pj_per_bit(t, vec("i(vdd)"), vdd, edges[w0], t_end, cmp.bits)
    power = measure.power_by_domain(t, {d: vec(f"i(@r{d}[i])") for d in DOMAINS}, vec("i(vdd)"),
                                    vdd, edges[w0], t_end, cmp.bits, POWER_SUM_TOLERANCE)
    since = edges[np.searchsorted(edges, upd_times[first]):w0 + n_words]
    plots(folder, t, diff, e, sent, t_driver + j0 * ui, since, t_cmp, line)
    fine_model = codes.get("dco_rate_code", codes["dco_fit_target_code"])
    fig = {
        "oversampling": m,
        "errors": cmp.errors, "bits": cmp.bits, "start_update": n_start,
        "compare_start_ns": t_cmp * 1e9, "phase_at_start_ui": float(wrap(released[w0])),
        "phase_pkpk_ui": phase.pkpk, "phase_drift_ui": phase.drift,
        "lock_offset_ui": offset,
        "harness_swing_ui": codes["training"]["tracking_swing_ui"],
        "latency_ns": latency * 1e9, "latency_max_ns": latency_max * 1e9,
        # against the model ring's code for the rate, about which training's loop moves the
        # fine pins; its integrator, the lane's start, sits Kp times the mean vote from it
        "fine_trained": codes["dco_fine"], "fine_model": fine_model,
        "fine_settled": float(np.mean(fine)),
        "fine_error_lsb": float(np.mean(fine)) - fine_model,
        "eye_height_mv": e.height * 1e3, "eye_width_ui": e.width,
        "eye_closed": int(e.width == 0),
        "eye_at_data_phase_mv": eye0 * 1e3,
        "eye_delay_ns": e.delay * 1e9, "mean_diff_mv": mean * 1e3,
        "energy_pj_per_bit": energy,
    }
    for d in DOMAINS:
        fig[f"power_{d}_mw"] = power.power_mw[d]
        fig[f"energy_{d}_pj_per_bit"] = power.energy_pj_per_bit[d]
    fig["power_total_mw"] = power.total_mw
    fig["power_sum_error_pct"] = power.sum_error * 100
    if model_eye is not None:
        mh, mw = model_eye
        fig["model_eye_height_mv"] = mh
        fig["model_eye_width_ui"] = mw
        for name, model, ours in (("height", mh, fig["eye_height_mv"]),
                                  ("width", mw, fig["eye_width_ui"])):
            error = model_error_pct(model, ours)
            if error is not None:
                fig[f"model_{name}_error_pct"] = error
    return fig


def plots(folder, t, v, e, bits, t_first, edges, t_cmp, line):
    """The eye at the sampler inputs over the compared bits, and the recovered clock's phase
    from release on (PNG files in the run folder; `make plots` copies the typical ones)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    start = t_first + e.delay
    for k in range(0, len(bits) - 2):
        t0 = start + (k - 0.5) * line.ui
        sel = (t >= t0) & (t <= t0 + 2 * line.ui)
        ax.plot((t[sel] - t0) / line.ui - 0.5, v[sel] * 1e3, color="C0", lw=0.3, alpha=0.3)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("v(sp) - v(sn) (mV)")
    ax.set_title(f"sampler inputs, {len(bits)} bits: {e.height * 1e3:.0f} mVppd x {e.width:.2f} UI")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "lane_eye.png"))
    plt.close(fig)
    k = np.arange(edges.size)
    phase = (edges - edges[0] - k * line.t_ck) / line.ui
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot((edges - edges[0]) * 1e9, phase - phase[-1], lw=0.8)
    ax.axvline((t_cmp - edges[0]) * 1e9, color="C3", lw=0.8, ls="--", label="comparison starts")
    ax.set_xlabel("time after release (ns)")
    ax.set_ylabel("ck0 phase against the data (UI)")
    ax.legend(fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "lane_phase.png"))
    plt.close(fig)


def lane_line(environ):
    """The line the lane runs: LEWVANE_LANE_RATE (a name of LINES, r12g8 when unset) on the
    bench line at LEWVANE_LANE_LOSS_DB (dB at 6.4 GHz, the bench line's 14 when unset). Raises
    ValueError on an unknown rate or a garbled loss."""
    name = environ.get("LEWVANE_LANE_RATE") or "r12g8"
    if name not in LINES:
        raise ValueError(f"LEWVANE_LANE_RATE is {name}: {' or '.join(LINES)} expected")
    text = environ.get("LEWVANE_LANE_LOSS_DB")
    if not text:
        return LINES[name]
    try:
        loss = float(text)
    except ValueError:
        raise ValueError(f"LEWVANE_LANE_LOSS_DB is {text!r}, not a number") from None
    channel.line_length(loss)
    return LINES[name]._replace(loss_db=loss)


def lane_codes(folder, header, netlist, corner, line):
    """The training's codes for the line, with the model's eye at the line's rate and loss
    (eye_height_mv, eye_width_ui); prints the training's CPU seconds."""
    before = os.times()
    trained = training.train(os.path.join(folder, "training"), header, netlist, corner,
                             line.train_rate, line.loss_db)
    after = os.times()
    if trained.codes is None:
        fail(f"{trained.figures['train_failures']} checks of the training failed ("
             + (trained.failure or f"see {folder}/training/harness.log") + ")")
    codes = trained.codes
    if line.train_rate is None and line.rate_bps != LINES["r12g8"].rate_bps:
        eyes, _ = training.model_eye(trained.runs, trained.limiters, codes["ctle_code"],
                                     ui=line.ui, loss_db=line.loss_db)
        codes["eye_height_mv"], codes["eye_width_ui"] = eyes["height_mv"], eyes["width_ui"]
    codes["eye_line"] = line.name
    with open(os.path.join(folder, "training", "codes.json"), "w") as f:
        json.dump(codes, f, indent=1)
    print(f"cpu_s_training = {after.children_user - before.children_user:.0f}")
    return codes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--words", type=int, default=N_WORDS, help="words compared")
    ap.add_argument("--timing-bits", type=int, default=0,
                    help="simulate only this many bits after the driver starts, print the CPU "
                         "seconds a bit, and stop")
    ap.add_argument("--codes", help="take the codes from this codes.json of an earlier lane "
                                    "run of the same line at the same corner instead of "
                                    "training again")
    args = ap.parse_args(argv)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder, corner = env("SIGNOFF_DIR"), env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    start = STARTS.get(os.environ.get("LEWVANE_LANE_START", "track"))
    if start is None:
        fail(f"LEWVANE_LANE_START is {os.environ['LEWVANE_LANE_START']}: "
             f"{' or '.join(STARTS)} expected")
    try:
        line = lane_line(os.environ)
    except ValueError as exc:
        fail(str(exc))
    ui, t_ck = line.ui, line.t_ck
    os.makedirs(folder, exist_ok=True)
    print(f"line_rate_gbps = {line.rate_bps * 1e-9:g}")
    print(f"loss_db = {line.loss_db:g}")

    if args.codes:
        with open(args.codes) as f:
            codes = json.load(f)
        if (codes.get("eye_line", "r12g8"), codes.get("loss_db", channel.LOSS_DB)) != (
                line.name, line.loss_db):
            fail(f"{args.codes} holds codes of another line or loss")
    else:
        codes = lane_codes(folder, header, netlist, corner, line)
    if "dco_fit_target_code" not in codes:
        fail("the codes give no model code for 1.6 GHz (dco_fit_target_code): train again")
    print(f"ctle_code = {codes['ctle_code']}")
    print(f"band = {codes['dco_band']}")
    try:
        fine = training.fine_start(codes["dco_fine"] if start.fine == "dco_fine"
                                   else codes["training"][start.fine])
    except training.TrainingError as exc:
        fail(f"the loop's start: {exc}")
    gains = start.gains(line)
    print(f"fine_start = {fine}")
    print(f"start_phase_error_ui = {start.phase_error:g}")
    for name, value in gains.items():
        print(f"{name.lower()} = {value}")
    print(f"settle_allowance_updates = {start.allowance}")

    cosim = build_cosim(os.path.join(folder, "cosim"), dict(gains, RATE=line.m.bit_length() - 1),
                        fine)
    try:
        tau = sampler_tau(os.path.join(folder, "regen"), header, netlist, vdd)
    except (blocks.NgspiceError, measure.MeasurementError) as exc:
        fail(f"sampler regeneration: {exc}")
    tmax = min(TMAX, STEP_PER_TAU * tau)
    print(f"sampler_tau_ps = {tau * 1e12:.3f}")
    try:
        aperture = sampler_aperture(os.path.join(folder, "aperture"), header, netlist, vdd)
    except (blocks.NgspiceError, measure.MeasurementError) as exc:
        fail(f"sampler aperture: {exc}")
    print(f"sampler_aperture_ps = {aperture * 1e12:.2f}")
    print(f"tmax_ps = {tmax * 1e12:.3f}")

    # release, the first update within two update periods, the allowance, then the compared
    # words and the last one's capture
    t_stop = round(line.t_release + (start.allowance + 2) * 2 * t_ck + (args.words + 2) * t_ck,
                   12)
    if args.timing_bits:
        t_stop = T_DRIVER + args.timing_bits * ui
    n_bits = int(np.ceil((t_stop - T_DRIVER) / ui)) + 8
    bits_tx = channel.prbs7(n_bits)
    chan = os.path.join(folder, "channel.sp")
    drv = os.path.join(folder, "driver.sp")
    channel.write_spice(chan, loss_db=line.loss_db)
    channel.write_driver(drv, bits_tx, T_DRIVER, ui=ui)

    def make_deck(rshunt, ring_apart, stop):
        return deck(corner, vdd, header, netlist, chan, drv, cosim, codes, stop, tmax, rshunt,
                    ring_apart, line.t_release)

    # the alignment run (or the timing run) finds the operating-point setting for the lane
    first_run = ("lane", t_stop) if args.timing_bits else ("align", line.t_align)
    rshunt, ring_apart, cpu_first, wall = first_clean_run(folder, *first_run, make_deck)
    print(f"rshunt_ohm = {rshunt:g}")
    print(f"ring_held_for_op = {int(ring_apart)}")
    t_driver, cpu_align, align_bits = T_DRIVER, cpu_first, 0.0
    if args.timing_bits:
        cpu, cpu_align = cpu_first, 0.0
    else:
        shift = align(folder, bits_tx, vdd, aperture, line)
        align_bits = line.t_align / ui
        t_driver = T_DRIVER + shift + start.phase_error * ui
        channel.write_driver(drv, bits_tx, t_driver, ui=ui)
        print(f"driver_shift_ps = {shift * 1e12:.2f}")
        cpu, wall, problem = ngspice(folder, "lane", make_deck(rshunt, ring_apart, t_stop))
        if problem:
            fail(f"ngspice: {problem} (see {folder}/lane.log)")
    v = raw.read_raw(os.path.join(folder, "lane.raw")).vectors
    raw.check_end(np.asarray(v["time"]), t_stop)
    sim_bits = t_stop / ui + align_bits
    cpu += cpu_align
    print(f"simulated_bits = {sim_bits:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / sim_bits:.3f}")
    if args.timing_bits:
        return

    model_eye = (codes["eye_height_mv"], codes["eye_width_ui"])
    try:
        fig = measure_lane(folder, bits_tx, t_driver, codes, vdd, args.words, model_eye,
                           aperture, start, line)
    except (measure.MeasurementError, raw.RawFileError) as exc:
        fail(f"measurement: {exc}")
    with open(os.path.join(folder, "lane.json"), "w") as f:
        json.dump({"codes": codes, "figures": fig, "cpu_s": cpu, "wall_s": wall}, f, indent=1,
                  default=float)
    for k, val in fig.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")


if __name__ == "__main__":
    main()

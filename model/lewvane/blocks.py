"""Block runs for the model: small ngspice decks at one corner, written and run in a given folder.

Every run includes the corner's header and the leaf cells' netlist as signoff hands them to a
command bench, and fails loudly (NgspiceError) on anything short of a whole run.
"""

import os
import re
import subprocess
import threading

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))

def osdi_path():
    """The kit's BSIM-CMG OSDI model under $PDK_ROOT; raises when the kit is not there."""
    root = os.environ.get("PDK_ROOT")
    path = os.path.join(root, "asap7", "models", "osdi", "bsimcmg.osdi") if root else None
    if not path or not os.path.isfile(path):
        raise NgspiceError(f"the kit's OSDI model is missing (PDK_ROOT={root!r})")
    return path


def spiceinit():
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi_path()}\n"


def write_spiceinit(folder, text=None):
    """The folder's .spiceinit (spiceinit() unless text is given). Runs side by side share a
    folder: the file is left alone when it already holds the text, and is otherwise replaced
    whole, so that an ngspice starting beside it never reads it half written (a truncated one
    loaded no OSDI model, and the deck stopped on an unknown model type)."""
    text = spiceinit() if text is None else text
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == text:
                return
    tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)

# a CTLE code is code[4:0] = {r1 r0 c2 c1 c0}
CTLE_PINS = ("c0", "c1", "c2", "r0", "r1")
N_CTLE_CODES = 32
AC_F_START = 10e6        # Hz
AC_F_STOP = 40e9         # Hz
AC_POINTS_PER_DECADE = 50

BAND_BITS = 5
FINE_BITS = 9
IREF = 50e-6             # A, the bench's one reference into lw_bias
N_PHASES = 16
DCO_TSTOP = 4.0e-9       # s: start-up, then one period of the slowest band counted
DCO_TSTEP = 4e-12        # s: largest trapezoidal step, as in the lane
DCO_SKIP = 1.5e-9        # s: rises before this are start-up
INV_CIN = 0.6e-15        # F, a kit INVx2 input, estimated
CK_LOAD = 0.9e-15        # F, a sampler clock pin
DCO_PERIODS = 1          # periods timed between the first counted rise and the last
RING_SETTLE = 3e-9       # s: a stepped run's start-up
BAND_SETTLE = 2e-9       # s: a band run's start-up
RING_PERIOD_MAX = 1.2e-9  # s: the slowest band's period, with margin
RING_STEP_PERIODS = 2    # periods from a fine step to its window
RING_WINDOW = 2.5        # periods a window: two rises of vd and ck0's next at the phase code
RING_EDGE = 10e-12       # s: a fine pin's step
RING_SWING = 0.2         # V: least swing of v(php0) - v(phn0) in a window


class NgspiceError(RuntimeError):
    """An ngspice run failed, stopped short or left out a result."""


class DeadRing(NgspiceError):
    """The ring did not oscillate in a window of a ring run."""


class UnsetVariable(RuntimeError):
    """A variable that signoff sets for a command bench is missing or empty."""


def env(name):
    """The value of a variable that signoff sets for a command bench; raises when it is unset."""
    value = os.environ.get(name)
    if not value:
        raise UnsetVariable(f"{name} is not set: run the bench through signoff")
    return value


def code_bits(code, nbits):
    """Bits of code, LSB first; raises on a code outside 0 .. 2**nbits - 1."""
    code = int(code)
    if not 0 <= code < (1 << nbits):
        raise ValueError(f"code {code} outside 0..{(1 << nbits) - 1}")
    return [(code >> k) & 1 for k in range(nbits)]


def run_ngspice(folder, name, deck):
    """Write deck to folder/name.sp with the folder's .spiceinit, run ngspice in batch, return
    the log text. Raises NgspiceError on a non-zero exit or an error line in the log."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(deck)
    log_path = os.path.join(folder, name + ".log")
    proc = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = open(log_path).read() if os.path.exists(log_path) else ""
    if proc.returncode != 0:
        raise NgspiceError(f"ngspice exit code {proc.returncode} on {folder}/{name}.sp:\n"
                           + _tail(log + proc.stdout))
    bad = [ln for ln in (log + proc.stdout).splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if bad:
        raise NgspiceError(f"ngspice reported errors on {folder}/{name}.sp:\n" + "\n".join(bad))
    return log


def read_table(path, ncols):
    """Columns of a wrdata file (one header line of names, then rows of ncols numbers)."""
    if not os.path.exists(path):
        raise NgspiceError(f"result {path} missing: the run left it out")
    rows = []
    with open(path) as f:
        lines = f.read().splitlines()
    for ln in lines[1:]:
        if ln.strip():
            rows.append([float(x) for x in ln.split()])
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != ncols:
        raise NgspiceError(f"result {path} garbled: expected rows of {ncols} columns")
    return data.T


def require_end(last, end, what):
    """Raise when a sweep or transient stopped short of its end value."""
    if not last >= end * (1 - 1e-6):
        raise NgspiceError(f"{what} stopped short: reached {last:g}, end {end:g}")


def _tail(text, n=30):
    return "\n".join(text.splitlines()[-n:])


def _head(title, header, netlist, levels, root):
    lines = [title, f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    lines += [f".include {os.path.join(os.path.abspath(root), 'spice', lv + '.sp')}"
              for lv in levels]
    lines += ["Vdd vdd 0 {vdd}",
              f"Iref vdd iref {IREF:g}",
              "Xbias iref vbn vcm vdd 0 lw_bias"]
    return lines


def _pin_source(pin, level_param):
    """A static CMOS control pin: a DC source at 0 or vdd behind 1 kohm (no current flows; the
    resistor keeps the source off the gates' AC path)."""
    return [f"V{pin} {pin}_s 0 dc {level_param}", f"R{pin} {pin}_s {pin} 1k"]


def _sampler_load(inp, inn, tag):
    """16 lw_sampler inputs on (inp, inn), the lane's time average, outputs left open: eight
    precharging (clock low) and eight evaluating (clock high after a decision, q high on the
    first four and low on the last four). Returns (netlist lines, the evaluating samplers'
    outputs that are high). The evaluating ones start their operating point from the decision
    by .nodeset, because at 0 V differential the StrongARM's balanced point is also a solution;
    a deck checks the high outputs after its operating point."""
    half = N_PHASES // 2
    lines, high_outputs = [], []
    for k in range(N_PHASES):
        ck = "0" if k < half else "vdd"
        lines.append(f"Xs{tag}{k} {inp} {inn} {ck} q{tag}{k} qb{tag}{k} vdd 0 lw_sampler")
    for k in range(half, N_PHASES):
        q_high = k < half + half // 2
        low, high = ("outn", "outp") if q_high else ("outp", "outn")
        q, qb = ("0.7", "0") if q_high else ("0", "0.7")
        lines.append(f".nodeset v(xs{tag}{k}.{low})=0 v(xs{tag}{k}.{high})=0.7 "
                     f"v(q{tag}{k})={q} v(qb{tag}{k})={qb}")
        high_outputs.append(f"q{tag}{k}" if q_high else f"qb{tag}{k}")
    return lines, high_outputs


def header_vdd(header):
    """The corner's supply (V), read from the header's .param vdd."""
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(header).read(), re.M | re.I)
    if not m:
        raise NgspiceError(f"header {header} sets no .param vdd")
    return float(m.group(1))


def ctle_deck(header, netlist, root=ROOT, data_prefix="h"):
    """The AC deck of the front end, all 32 codes in one run (codes set by alter to 0 or vdd)."""
    vdd = header_vdd(header)
    lines = _head("* lewvane model: front-end AC response over the 32 CTLE codes",
                  header, netlist, ["lw_ctle"], root)
    lines += [
        "* 100 ohm differential source, 1 V open-circuit differential AC; the board's 100 nF",
        "* coupling caps keep the pads at the termination's common mode (bench parts, fixed).",
        "Vsp sp0 0 dc 0 ac 0.5",
        "Vsn sn0 0 dc 0 ac 0.5 180",
        "Rsp sp0 sp1 50",
        "Rsn sn0 sn1 50",
        "Ckp sp1 padp 100n",
        "Ckn sn1 padn 100n",
        "Xpad padp padn vcm vdd 0 lw_pad_term",
        "Xinsh padp padn 0 vdd 0 lw_in_short",
        "Xctle padp padn cop con c0 c1 c2 r0 r1 vbn vdd 0 lw_ctle",
        "Xbuf cop con sp sn vbn vdd 0 lw_buf",
        "Xtrim sp sn vbn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 lw_offset_dac",
        "* route from the buffer to the 16 samplers: 100 wire loads a leg",
        "Crp sp 0 {100*cwire*cscale}",
        "Crn sn 0 {100*cwire*cscale}",
    ]
    load, high_outputs = _sampler_load("sp", "sn", "")
    lines += load
    for pin in CTLE_PINS:
        lines += _pin_source(pin, 0)
    decided = " + ".join(f"(v({out}) gt v(vdd)/2)" for out in high_outputs)
    # every operating point of this deck ends in gmin stepping: skip the direct attempt
    lines += [".options noopiter", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", f"let ndec = {decided}", 'echo "samplers_decided = $&ndec"']
    for code in range(N_CTLE_CODES):
        for pin, bit in zip(CTLE_PINS, code_bits(code, 5)):
            lines.append(f"alter V{pin} dc = {vdd if bit else 0:g}")
        lines += [f"ac dec {AC_POINTS_PER_DECADE} {AC_F_START:g} {AC_F_STOP:g}",
                  "let h = v(sp) - v(sn)",
                  f"wrdata {data_prefix}{code:02d}.txt h"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ctle_ac(folder, header, netlist, root=ROOT):
    """Run the front end's AC deck; return (freqs, {code: complex H(f)}), H per volt of the
    source's open-circuit differential voltage. The deck drives lw_pad_term, lw_ctle and lw_buf
    from a 100 ohm differential source into the sampler bus's load (16 lw_sampler inputs and
    the route), all 32 codes in one run."""
    log = run_ngspice(folder, "ctle_ac", ctle_deck(header, netlist, root))
    decided = _value(log, "samplers_decided")
    if decided != N_PHASES // 2:
        raise NgspiceError(f"only {decided:g} of {N_PHASES // 2} evaluating samplers held "
                           "their decision: the load is not the lane's")
    freqs, resp = None, {}
    for code in range(N_CTLE_CODES):
        f, re_h, im_h = read_table(os.path.join(folder, f"h{code:02d}.txt"), 3)
        require_end(f[-1], AC_F_STOP, f"AC sweep of code {code}")
        if freqs is None:
            freqs = f
        elif len(f) != len(freqs) or not np.allclose(f, freqs):
            raise NgspiceError(f"AC sweep of code {code} has another frequency grid")
        resp[code] = re_h + 1j * im_h
    if not np.all(np.isfinite(np.concatenate(list(resp.values())))):
        raise NgspiceError("AC response holds a non-finite value")
    return freqs, resp


def _dco_lines(title, header, netlist, band, root, ring_source=False):
    """lw_dco at one band with its phases loaded as in the lane, up to its fine pins. With
    ring_source the ring and its fine DAC draw their current through the 0 V source Vring (only
    where it is measured: the extra branch equation collapsed the step of a faulted ring's run)."""
    lines = _head(title, header, netlist, ["lw_dco"], root)
    pins = [f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)]
    ph = " ".join(f"php{k}" for k in range(8)) + " " + " ".join(f"phn{k}" for k in range(8))
    supply = "vring" if ring_source else "vdd"
    if ring_source:
        lines.append("Vring vdd vring 0")
    lines += [f"Xdco {' '.join(pins)} kick vbn {ph} {supply} 0 lw_dco"]
    lines += _pin_source("kick", 0)
    # Each phase p drives one lw_ck2cmos; its ck carries a sampler clock pin and its ckb a kit
    # INVx2 input as capacitors (CK_LOAD, INV_CIN), with the wire loads that lw_rx puts on these
    # nets. The dco_mc bench runs the same ring with real samplers and lw_ckdist in their place.
    for p in range(N_PHASES):
        k = p % 8
        inp, inn = (f"php{k}", f"phn{k}") if p < 8 else (f"phn{k}", f"php{k}")
        lines += [f"Xck{p} {inp} {inn} ck{p} ckb{p} vdd 0 lw_ck2cmos",
                  f"Cck{p} ck{p} 0 {CK_LOAD:g}", f"Civ{p} ckb{p} 0 {INV_CIN:g}",
                  f"Cwck{p} ck{p} 0 {{cwire*cscale}}", f"Cwcb{p} ckb{p} 0 {{cwire*cscale}}"]
    lines += [f"Cw{n}{k} {n}{k} 0 {{cwire*cscale}}" for n in ("php", "phn") for k in range(8)]
    for k, bit in enumerate(code_bits(band, BAND_BITS)):
        lines += _pin_source(f"b{k}", "{vdd}" if bit else 0)
    return lines


# KLU: the ring's symmetric operating point fails under the default sparse solver.
# Trapezoidal steps of up to 4 ps, as in the lane.
DCO_OPTIONS = ".options klu method=trap rshunt=1e9"
# Under KLU the operating point also fails at a few fine codes, where the sparse solver
# converges, so a ring run whose operating point fails is run once more with it.
DCO_OPTIONS_SPARSE = ".options sparse method=trap rshunt=1e9"


def run_ring_deck(folder, name, deck):
    """run_ngspice on a ring deck; where KLU leaves the operating point unsolved, once more with
    the sparse solver (name_sparse). Returns (log, the name that ran)."""
    try:
        return run_ngspice(folder, name, deck), name
    except NgspiceError:
        log_path = os.path.join(folder, name + ".log")
        if not os.path.exists(log_path) or "stepping failed" not in open(log_path).read():
            raise
    sparse = deck.replace(DCO_OPTIONS, DCO_OPTIONS_SPARSE)
    if sparse == deck:
        raise NgspiceError(f"ring deck {name} does not carry the ring's options")
    return run_ngspice(folder, name + "_sparse", sparse), name + "_sparse"


def require_swing(log, what):
    """Raises DeadRing where a dco_deck run's differential swing after DCO_SKIP stays under
    RING_SWING: crossings of a ring at rest are noise, not periods."""
    swing = _value(log, "vdpp")
    if not swing >= RING_SWING:
        raise DeadRing(f"{what}: the ring does not oscillate ({swing:.3g} V pk-pk after "
                       f"{DCO_SKIP * 1e9:.2f} ns)")
    return swing


def dco_deck(header, netlist, band, fine, root=ROOT, tstop=DCO_TSTOP, probes=(),
             ring_source=False):
    """A short transient of lw_dco at one band and fine code, phases loaded as in the lane.
    probes: more .control lines (measures) for the dco bench, run after the period's."""
    lines = _dco_lines(f"* lewvane model: DCO frequency at band {band} fine {fine}",
                       header, netlist, band, root, ring_source)
    for k, bit in enumerate(code_bits(fine, FINE_BITS)):
        lines += _pin_source(f"f{k}", "{vdd}" if bit else 0)
    n_first = 1
    lines += [DCO_OPTIONS, ".control",
              f"tran {DCO_TSTEP:g} {tstop:g}",
              "let vd = v(php0) - v(phn0)",
              "let tend = time[length(time) - 1]",
              "print tend",
              f"meas tran tfirst when vd=0 rise={n_first} td={DCO_SKIP:g}",
              f"meas tran tlast when vd=0 rise={n_first + DCO_PERIODS} td={DCO_SKIP:g}",
              f"meas tran vdpp pp vd from={DCO_SKIP:g} to={tstop:g}"]
    lines += list(probes)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _value(log, name):
    m = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise NgspiceError(f"result {name} missing from the log")
    return float(m[-1])


def dco_run(folder, name, header, netlist, band, fine, root=ROOT, tstop=DCO_TSTOP, probes=(),
            ring_source=False):
    """One dco_deck run as name: (frequency in Hz, one period timed DCO_SKIP after the start-up,
    and the run's log, for the probes' results)."""
    log, _ = run_ring_deck(folder, name, dco_deck(header, netlist, band, fine, root, tstop,
                                                  probes, ring_source))
    require_end(_value(log, "tend"), tstop, f"DCO run {name}")
    require_swing(log, f"DCO run {name}")
    t_first, t_last = _value(log, "tfirst"), _value(log, "tlast")
    if not t_last > t_first:
        raise NgspiceError(f"DCO run {name}: no whole period counted")
    return DCO_PERIODS / (t_last - t_first), log


def dco_freq(folder, header, netlist, band, fine, root=ROOT):
    """Frequency of lw_dco (Hz) at band and fine codes, one period timed DCO_SKIP after the
    start-up of a DCO_TSTOP run."""
    return dco_run(folder, f"dco_b{band:02d}_f{fine:03d}", header, netlist, band, fine, root)[0]


def phase_spacing_ps(rises, period, target_hz=1.6e9):
    """The time from phase p to phase p + 1 (p = 15: to the next period's phase 0), scaled to the
    period at target_hz, in ps. rises[p] is the first rise of ck<p> at or after rises[0]; period
    is the measured period (s). Raises when an edge lies outside one period from phase 0 or the
    phases are out of order."""
    rises = np.asarray(rises, dtype=float)
    if rises.shape != (N_PHASES,) or not np.all(np.isfinite(rises)):
        raise NgspiceError(f"{N_PHASES} finite phase edges needed")
    if not (np.isfinite(period) and period > 0):
        raise NgspiceError(f"period {period!r} is not a positive time")
    delay = np.append(rises - rises[0], period)
    if np.any(np.diff(delay) <= 0):
        raise NgspiceError("phase edges out of order over one period: "
                           + " ".join(f"{1e12 * d:.1f}" for d in delay[:-1]) + " ps")
    return (np.diff(delay) * (1e12 / target_hz) / period).tolist()


def ring_schedule(freq_hint, count, settle=RING_SETTLE):
    """The times of a stepped ring run for count fine codes at about freq_hint (Hz): (steps,
    windows, tstop). Code k is set at steps[k] (steps[0] = 0) and timed in windows[k] = (start,
    end): the first after the start-up (settle, s), every other RING_STEP_PERIODS periods after
    its step. A window lasts RING_WINDOW periods."""
    if not (np.isfinite(freq_hint) and freq_hint > 0) or count < 1:
        raise ValueError(f"no schedule for {count} codes at {freq_hint!r} Hz")
    period = 1.0 / freq_hint
    steps, windows = [0.0], []
    start = settle
    for k in range(count):
        end = round(start + RING_WINDOW * period, 15)
        windows.append((start, end))
        if k + 1 < count:
            steps.append(end)
            start = round(end + RING_STEP_PERIODS * period, 15)
    return steps, windows, windows[-1][1]


def _fine_sources(codes, steps):
    """The fine pins for codes set at the times steps: a pin that never changes from a DC
    source, the others from a PWL source, both behind 1 kohm."""
    lines = []
    levels = [code_bits(c, FINE_BITS) for c in codes]
    for k in range(FINE_BITS):
        bits = [lv[k] for lv in levels]
        if len(set(bits)) == 1:
            lines += _pin_source(f"f{k}", "{vdd}" if bits[0] else 0)
            continue
        level = ("0", "{vdd}")
        points = [f"0 {level[bits[0]]}"]
        for j in range(1, len(codes)):
            if bits[j] != bits[j - 1]:
                points += [f"{steps[j]:.12g} {level[bits[j - 1]]}",
                           f"{steps[j] + RING_EDGE:.12g} {level[bits[j]]}"]
        lines += [f"Vf{k} f{k}_s 0 pwl({' '.join(points)})", f"Rf{k} f{k}_s f{k} 1k"]
    return lines


def ring_deck(header, netlist, band, codes, steps, tstop, data, root=ROOT, phases=False):
    """A transient of lw_dco at one band (loads as dco_deck) with its fine code stepped through
    codes at the times steps, writing v(php0) - v(phn0) (and, with phases, ck0..ck15) to the
    file data."""
    lines = _dco_lines(f"* lewvane model: DCO at band {band}, fine "
                       + " ".join(str(c) for c in codes), header, netlist, band, root)
    lines += _fine_sources(codes, steps)
    vectors = "vd" + "".join(f" v(ck{p})" for p in range(N_PHASES)) * bool(phases)
    lines += [DCO_OPTIONS, ".control",
              f"tran {DCO_TSTEP:g} {tstop:.12g}",
              "let vd = v(php0) - v(phn0)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def rises(t, v, level):
    """The times at which v rises through level, by straight lines between the points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def ring_timing(t, vd, windows, ck=None, vth=None, phase_window=None):
    """The ring's period (s) in each window (start, end): from the first rise of vd at or after
    the start to the next. With ck (the sixteen converter outputs, one row a phase) and vth, the
    phases are timed in windows[phase_window] from ck0's first rise after vd's
    (phase_spacing_ps). Returns (periods, spacing or None). Raises DeadRing when vd swings less
    than RING_SWING in a window, and NgspiceError when a window holds no whole period or the
    waveform is garbled."""
    t = np.asarray(t, float)
    vd = np.asarray(vd, float)
    if (t.ndim != 1 or t.shape != vd.shape or t.size < 2 or not np.all(np.isfinite(vd))
            or np.any(np.diff(t) <= 0)):
        raise NgspiceError("ring waveform garbled: times and values do not pair up")
    edges = rises(t, vd, 0.0)
    periods, spacing = [], None
    for k, (start, end) in enumerate(windows):
        if t[-1] < end * (1 - 1e-6):
            raise NgspiceError(f"ring run stopped short of window {k} ({t[-1]:g} < {end:g} s)")
        inside = (t >= start) & (t <= end)
        swing = np.ptp(vd[inside]) if inside.any() else 0.0
        if swing < RING_SWING:
            raise DeadRing(f"the ring does not oscillate from {start * 1e9:.2f} to "
                           f"{end * 1e9:.2f} ns: v(php0) - v(phn0) swings {1e3 * swing:.1f} mV")
        found = edges[(edges >= start) & (edges <= end)]
        if found.size < 2:
            raise NgspiceError(f"window {k} ({start * 1e9:.2f} to {end * 1e9:.2f} ns) holds no "
                               "whole period: the ring runs slower than its schedule")
        periods.append(found[1] - found[0])
        if k == phase_window:
            spacing = _window_phases(t, ck, vth, found[0], end)
    return periods, spacing


def _window_phases(t, ck, vth, after, end):
    """phase_spacing_ps from ck0's first rise at or after the time after, each other phase's
    first rise after it, and ck0's next rise, which must come before end."""
    ck = np.asarray(ck, float) if ck is not None else None
    if ck is None or ck.shape != (N_PHASES, t.size) or vth is None:
        raise NgspiceError(f"{N_PHASES} converter outputs and a threshold needed for the phases")
    c0 = rises(t, ck[0], vth)
    c0 = c0[c0 >= after]
    if c0.size < 2 or c0[1] > end:
        raise NgspiceError("the phase window holds no whole period of ck0")
    first = [c0[0]]
    for p in range(1, N_PHASES):
        later = rises(t, ck[p], vth)
        later = later[later >= c0[0]]
        first.append(later[0] if later.size else np.nan)
    return phase_spacing_ps(first, c0[1] - c0[0])


def ring_run(folder, name, header, netlist, band, codes, freq_hint, root=ROOT,
             phase_code=None, settle=RING_SETTLE):
    """The ring's frequency (Hz) at each of codes, stepped in one run at band (ring_schedule at
    freq_hint, Hz, after a start-up of settle, s), and with phase_code (one of codes) the spacing
    of the sixteen phases at it (ps, phase_spacing_ps): (freqs, spacing or None)."""
    steps, windows, tstop = ring_schedule(freq_hint, len(codes), settle)
    phases = phase_code is not None
    deck = ring_deck(header, netlist, band, codes, steps, tstop, name + ".txt", root, phases)
    run_ring_deck(folder, name, deck)
    columns = read_table(os.path.join(folder, name + ".txt"), 2 + N_PHASES * phases)
    require_end(columns[0][-1], tstop, f"ring run {name}")
    periods, spacing = ring_timing(
        columns[0], columns[1], windows, columns[2:] if phases else None,
        header_vdd(header) / 2 if phases else None,
        list(codes).index(phase_code) if phases else None)
    return [1.0 / p for p in periods], spacing

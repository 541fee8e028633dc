"""Bench channel and bench driver of the lane, and their SPICE models."""

import functools
import math
import numbers
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

C0 = 299792458.0

# the line, per leg (odd mode = differential)
Z0_ODD = 50.0        # ohm; 100 ohm differential
EPS_EFF = 3.8        # FR-4 class stripline (homogeneous, so eps_eff = eps_r)
K_COUP = 0.1         # Lm/Ls; edge-coupled pair, even-mode Z0 = 61 ohm
RDC = 7.6            # ohm/m: 18 um x 125 um copper, 1.7e-8 ohm m
RS = 1.04e-3         # ohm/(m sqrt(Hz)): skin on both faces, 33 ohm/m at 1 GHz
TAND = 0.02          # loss tangent at F_TAND (FR-4 class)
F_TAND = 6.4e9       # Hz, where eps is normalised and TAND is given
F_DS = (1e3, 1e12)   # Hz, Djordjevic-Sarkar band limits
LOSS_DB = 14.0       # |SDD21| of the line alone at F_LOSS
F_LOSS = 6.4e9
LOSS_RANGE = (3.0, 30.0)  # dB at F_LOSS, the losses the line is solved for

# board parts at the TX end (bench parts: not corner-scaled)
C_PAD = 150e-15      # F per leg, TX pad + ESD
C_AC = 100e-9        # F per leg, board AC coupling
R_DRV = 50.0         # ohm per leg, driver source

# ladder
N_SEC = 10           # Pi sections at LOSS_DB: 1.4 dB a section at 6.4 GHz, 3.8 dB at 20 GHz
DB_PER_SEC = LOSS_DB / N_SEC  # dB a section at F_LOSS, kept on lines above LOSS_DB
TAU_LADDER = 25e-12  # s: 2.5 ps a section at N_SEC keeps the LC cutoff near 130 GHz
F_BRANCH = np.logspace(np.log10(3e7), np.log10(1e11), 6)  # branch corners, Hz:
# one a factor 5, 30 MHz to 100 GHz, spans the fit band; fewer than 6 costs
# 0.35 dB of fit, more buys little and adds nodes to a 120 ns lane transient
F_FIT = (1e7, 25e9)  # fit band, Hz (checked to 20 GHz)


def _w(f):
    return 2.0 * np.pi * np.asarray(f, dtype=float)


def _eps(f):
    """Djordjevic-Sarkar permittivity, Re = 1 and -Im/Re = TAND at F_TAND."""
    w1, w2 = 2 * np.pi * F_DS[0], 2 * np.pi * F_DS[1]
    lg = lambda w: np.log((w2 + 1j * w) / (w1 + 1j * w))
    lr = lg(2 * np.pi * F_TAND)
    a = TAND / (-lr.imag + TAND * lr.real)
    return 1.0 - a * lr.real + a * lg(_w(f))


L_ODD = Z0_ODD * math.sqrt(EPS_EFF) / C0   # H/m
C_ODD = math.sqrt(EPS_EFF) / (C0 * Z0_ODD)  # F/m at F_TAND


def _rlgc(f, mode="odd"):
    """Per-leg modal R, L, G, C (arrays over f) for scikit-rf, from

        series   Z(f) = Rdc + Rs sqrt(j w / pi) + j w L     (skin: Rs sqrt(f) (1 + j))
        shunt    Y(f) = j w C eps(f)                        (causal tan(delta))

    L and C are the odd-mode values for Z0_ODD; K_COUP = Lm/Ls sets the even mode, with
    Le Ce = Lo Co (homogeneous stripline)."""
    w = _w(f)
    zint = RDC + RS * np.sqrt(1j * w / np.pi)
    k = K_COUP if mode == "even" else -K_COUP
    lm = L_ODD * (1 + k) / (1 - K_COUP)           # Le or Lo
    cm = C_ODD * L_ODD / lm                       # homogeneous: L*C const
    y = 1j * w * cm * _eps(f)
    return zint.real, lm + zint.imag / w, y.real, y.imag / w


def _frequency(freqs):
    import skrf
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    if f.ndim != 1 or f.size == 0 or np.any(f <= 0):
        raise ValueError("freqs must be positive frequencies in Hz")
    return skrf.Frequency.from_f(f, unit="Hz")


def _mode_line(freqs, length, mode):
    from skrf.media import DistributedCircuit
    fr = _frequency(freqs)
    r, l, g, c = _rlgc(fr.f, mode)
    med = DistributedCircuit(fr, z0_port=Z0_ODD, R=r, L=l, G=g, C=c)
    return med.line(length, "m")


def _loss(loss_db):
    """loss_db as a float; ValueError unless it is a finite number within LOSS_RANGE."""
    if isinstance(loss_db, bool) or not isinstance(loss_db, numbers.Real):
        raise ValueError("loss_db must be a number of dB, not %r" % (loss_db,))
    x = float(loss_db)
    if not (math.isfinite(x) and LOSS_RANGE[0] <= x <= LOSS_RANGE[1]):
        raise ValueError("loss_db must lie within %g..%g dB, not %r" % (LOSS_RANGE + (loss_db,)))
    return x


def n_sections(loss_db=LOSS_DB):
    """Pi sections of the ladder at a loss: N_SEC up to LOSS_DB, above it enough for at most
    DB_PER_SEC a section at F_LOSS.

    Ten sections still fit a 20 dB line alone within 0.25 dB, but the TX pad caps reflect the
    larger mismatch of the lossier sections, and the whole channel's ripple then reaches
    0.5 dB near 20 GHz; 1.4 dB a section holds it near 0.35 dB, as at 14 dB."""
    return max(N_SEC, int(math.ceil(round(_loss(loss_db) / DB_PER_SEC, 9))))


def line_length(loss_db=LOSS_DB):
    """Length (m) for |SDD21| of the line alone = -loss_db at F_LOSS."""
    return _line_length(_loss(loss_db))


@functools.lru_cache(maxsize=None)
def _line_length(loss_db):
    def err(d):
        s = _mode_line([F_LOSS], d, "odd").s[0, 1, 0]
        return 20 * np.log10(abs(s)) + loss_db
    return brentq(err, 0.01, 5.0, xtol=1e-7)


def line_delay(loss_db=LOSS_DB):
    """Bulk delay (s) of the channel netlist at a loss: T lines plus ladder."""
    return ladder_fit(loss_db)[1] + TAU_LADDER


def line_network(freqs, loss_db=LOSS_DB):
    """Single-ended 4-port (txp, txn, rxp, rxn) of the coupled line."""
    import skrf
    d = line_length(loss_db)
    so = _mode_line(freqs, d, "odd").s
    se = _mode_line(freqs, d, "even").s
    s = np.zeros((so.shape[0], 4, 4), dtype=complex)
    for i, (a, b) in enumerate(((0, 1), (2, 3))):
        for j, (c, e) in enumerate(((0, 1), (2, 3))):
            sp = (se[:, i, j] + so[:, i, j]) / 2
            sn = (se[:, i, j] - so[:, i, j]) / 2
            s[:, a, c] = s[:, b, e] = sp
            s[:, a, e] = s[:, b, c] = sn
    return skrf.Network(frequency=_frequency(freqs), s=s, z0=Z0_ODD,
                        name="lw_channel_line")


def sdd21_line(freqs, loss_db=LOSS_DB):
    """SDD21 of the line alone, 100 ohm differential reference."""
    return _mode_line(freqs, line_length(loss_db), "odd").s[:, 1, 0]


def sdd21(freqs, loss_db=LOSS_DB):
    """SDD21 of TX pad caps + AC coupling + line, 100 ohm differential
    source and load (odd-mode half circuit, 50 ohm a leg)."""
    from skrf.media import DefinedGammaZ0
    fr = _frequency(freqs)
    lumped = DefinedGammaZ0(fr, z0=Z0_ODD)
    net = (lumped.shunt_capacitor(C_PAD) ** lumped.capacitor(C_AC)
           ** _mode_line(freqs, line_length(loss_db), "odd"))
    return net.s[:, 1, 0]


# ladder fit
def _ladder_elements(a, loss_db=LOSS_DB):
    """Per-section element values of the odd-mode Heaviside ladder from the
    branch weights a_k (seconds, totals over the ladder: a_k*wk is branch k's
    loss in Np well above its corner).

    Every section realises one loss function X(w) twice, as series R-L branches scaled by L
    and as shunt R-C branches scaled by C, so the ladder keeps 50 ohm however lossy it is and
    the loss fits into a short ladder; lossless T lines take the remaining delay. The T lines
    are uncoupled, so the common mode in the delay part sees 50 ohm instead of the even-mode
    61 ohm (the differential path is exact).

    TAU_LADDER stays the ladder's total delay at every loss, split evenly among the sections,
    so the channel's delay is always the T lines' td plus TAU_LADDER. The shorter sections of
    a longer ladder only raise its LC cutoff (190 GHz with 15 sections)."""
    n = n_sections(loss_db)
    ts = TAU_LADDER / n
    lo, co = Z0_ODD * ts, ts / Z0_ODD
    wk = 2 * np.pi * F_BRANCH
    lk = Z0_ODD * np.asarray(a) / n              # skin branch L (R = L*wk)
    ck = np.asarray(a) / (n * Z0_ODD)            # dielectric branch C
    return dict(
        sections=n,
        rdc=RDC * line_length(loss_db) / n,      # the line's own DC resistance
        lo=lo, co=co,
        ls=lo / (1 - K_COUP), ce=co * (1 - K_COUP) / (1 + K_COUP),
        lk=lk, rk=lk * wk, ck=ck, rck=1.0 / (ck * wk))


def _ladder_s21(f, a, td, line_only=True, loss_db=LOSS_DB):
    """Odd-mode SDD21 of the ladder + T lines, the same elements as written."""
    e = _ladder_elements(a, loss_db)
    w = _w(f)
    br = lambda x: x[:, None]
    zs = (e["rdc"] + 1j * w * e["lo"]
          + np.sum(1j * br(w) * e["lk"] * e["rk"] / (e["rk"] + 1j * br(w) * e["lk"]), axis=1))
    yp = 1j * w * e["co"] + np.sum(1j * br(w) * e["ck"] / (1 + 1j * br(w) * e["ck"] * e["rck"]), axis=1)
    one, zero = np.ones_like(w, dtype=complex), np.zeros_like(w, dtype=complex)
    mk = lambda A, B, C, D: np.stack([np.stack([A, B], -1), np.stack([C, D], -1)], -2)
    half, full, ser = mk(one, zero, yp / 2, one), mk(one, zero, yp, one), mk(one, zs, zero, one)
    t = half @ ser
    for _ in range(e["sections"] - 1):
        t = t @ full @ ser
    t = t @ half
    if not line_only:
        zc = 1.0 / (1j * w * C_AC)
        t = mk(one, zero, 1j * w * C_PAD, one) @ mk(one, zc, zero, one) @ t
    A, B, C, D = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    return 2.0 / (A + B / Z0_ODD + C * Z0_ODD + D) * np.exp(-1j * w * td)


def ladder_fit(loss_db=LOSS_DB):
    """(a_k tuple, T-line delay td) of the ladder, fitted to the line."""
    return _ladder_fit(_loss(loss_db))


@functools.lru_cache(maxsize=None)
def _ladder_fit(loss_db):
    f = np.logspace(np.log10(F_FIT[0]), np.log10(F_FIT[1]), 240)
    w = _w(f)
    h = sdd21_line(f, loss_db)
    d = line_length(loss_db)
    tau0 = d * math.sqrt(EPS_EFF) / C0                      # nominal delay
    hr = h * np.exp(1j * w * tau0)                          # small phase left
    e = -np.log(np.abs(hr)) - 1j * np.unwrap(np.angle(hr))  # -ln H - j w tau0
    e = e - RDC * d / (2 * Z0_ODD)                          # the series Rdc
    # first guess: -ln H = j w (tau0 + dtau) + sum a_k j w wk/(wk + j w), a_k >= 0
    wk = 2 * np.pi * F_BRANCH
    basis = np.column_stack([1j * w, -1j * w] + [1j * w * x / (x + 1j * w) for x in wk])
    A = np.vstack([basis.real, basis.imag])
    sol, _ = nnls(A, np.concatenate([e.real, e.imag]))
    tau, a0 = tau0 + sol[0] - sol[1], sol[2:]
    td0 = tau - TAU_LADDER
    if td0 <= 0:
        raise RuntimeError("ladder delay exceeds the line's delay")
    # refinement on the exact lumped ladder: dB error and phase error
    mag = np.abs(h) / np.abs(h[0])

    def res(p):
        hl = _ladder_s21(f, np.exp(p[:-1]), p[-1] * 1e-9, loss_db=loss_db)
        r = np.log(hl / h)
        return np.concatenate([r.real * 8.686 / 0.05, r.imag * mag / 0.005])

    # a_k between 1e-16 s (no branch) and 1e-9 s; td within +-20 % of the guess
    lo = np.concatenate([np.full(len(wk), np.log(1e-16)), [0.8 * td0 * 1e9]])
    hi = np.concatenate([np.full(len(wk), np.log(1e-9)), [1.2 * td0 * 1e9]])
    p0 = np.clip(np.concatenate([np.log(np.maximum(a0, 1e-15)), [td0 * 1e9]]),
                 lo + 1e-9, hi - 1e-9)
    fit = least_squares(res, p0, bounds=(lo, hi), method="trf", x_scale="jac",
                        max_nfev=400)
    if not fit.success or not np.all(np.isfinite(fit.fun)):
        raise RuntimeError("ladder fit failed: " + fit.message)
    return tuple(np.exp(fit.x[:-1])), fit.x[-1] * 1e-9


def sdd21_ladder(freqs, line_only=True, loss_db=LOSS_DB):
    """SDD21 of the written ladder netlist, computed from its elements."""
    a, td = ladder_fit(loss_db)
    return _ladder_s21(np.asarray(freqs, dtype=float), a, td, line_only, loss_db)


def _g(x):
    return "%.6g" % x


def write_spice(path, line_only=False, loss_db=LOSS_DB):
    """Write `.subckt lw_channel txp txn rxp rxn` (ground is node 0) from R, L, C, K and T
    elements only: TX pad caps, AC-coupling caps, T lines and the ladder. line_only=True
    writes the same subcircuit name without the pad and AC-coupling caps (for checks).
    loss_db other than LOSS_DB writes the line lengthened (or shortened) to that loss."""
    loss_db = _loss(loss_db)
    a, td = ladder_fit(loss_db)
    e = _ladder_elements(a, loss_db)
    sections = e["sections"]
    d = line_length(loss_db)
    km = K_COUP
    cm = (e["co"] - e["ce"]) / 2       # leg-to-leg capacitance a section
    if loss_db == LOSS_DB:
        command = ["* Do not edit: run python3 model/lewvane/channel.py --spice PATH."]
    else:
        command = [
            "* Do not edit: run python3 model/lewvane/channel.py --loss %g --spice PATH." % loss_db,
            "* Loss-margin line, solved for %g dB at %g GHz instead of the bench's %g dB." % (
                loss_db, F_LOSS / 1e9, LOSS_DB)]
    out = [
        "* lw_channel: Lewvane bench channel, generated by model/lewvane/channel.py",
    ] + command + [
        "* Coupled differential stripline, Z0 odd %g ohm, eps_eff %g, Lm/Ls %g," % (Z0_ODD, EPS_EFF, K_COUP),
        "* Rdc %g ohm/m, skin %g ohm/(m sqrt(Hz)), tan(delta) %g at %g GHz," % (RDC, RS, TAND, F_TAND / 1e9),
        "* length %.4f m: SDD21 of the line alone %.1f dB at %g GHz." % (d, -loss_db, F_LOSS / 1e9),
        "* Loss: %d-section Heaviside ladder (%g ps), skin as series R||L," % (sections, TAU_LADDER * 1e12),
        "* dielectric as shunt R-C branches; bulk delay: lossless T lines, td %.2f ps." % (td * 1e12),
        ("* Line only: no pad or AC-coupling capacitors." if line_only else
         "* TX end: %g fF pad+ESD and %g nF AC coupling per leg." % (C_PAD * 1e15, C_AC * 1e9)),
        "* Bench board parts: fixed values, NOT scaled by rscale/cscale/cwire.",
        ".subckt lw_channel txp txn rxp rxn",
    ]
    if line_only:
        ap, an = "txp", "txn"
    else:
        ap, an = "acp", "acn"
        out += ["Cpadp txp 0 " + _g(C_PAD), "Cpadn txn 0 " + _g(C_PAD),
                "Cacp txp acp " + _g(C_AC), "Cacn txn acn " + _g(C_AC)]
    out += ["Tdp %s 0 l0p 0 z0=%s td=%s rel=10" % (ap, _g(Z0_ODD), _g(td)),
            "Tdn %s 0 l0n 0 z0=%s td=%s rel=10" % (an, _g(Z0_ODD), _g(td))]
    node = lambda i, s: ("rx" + s) if i == sections else "l%d%s" % (i, s)
    for i in range(sections + 1):
        scale = 0.5 if i in (0, sections) else 1.0   # Pi sections: half shunts at the ends
        for s in "pn":
            n = node(i, s)
            out.append("Cg%d%s %s 0 %s" % (i, s, n, _g(scale * e["ce"])))
            for k in range(len(F_BRANCH)):
                out.append("Rd%d%s%d %s d%d%s%d %s" % (i, s, k, n, i, s, k, _g(e["rck"][k] / scale)))
                out.append("Cd%d%s%d d%d%s%d 0 %s" % (i, s, k, i, s, k, _g(e["ck"][k] * scale)))
        out.append("Cm%d %s %s %s" % (i, node(i, "p"), node(i, "n"), _g(scale * cm)))
        if i == sections:
            break
        for s in "pn":
            n0, n1 = node(i, s), node(i + 1, s)
            out.append("Rs%d%s %s s%d%s0 %s" % (i, s, n0, i, s, _g(e["rdc"])))
            prev = "s%d%s0" % (i, s)
            for k in range(len(F_BRANCH)):
                nxt = "s%d%s%d" % (i, s, k + 1)
                out.append("Rk%d%s%d %s %s %s" % (i, s, k, prev, nxt, _g(e["rk"][k])))
                out.append("Lk%d%s%d %s %s %s" % (i, s, k, prev, nxt, _g(e["lk"][k])))
                prev = nxt
            out.append("L%d%s %s %s %s" % (i, s, prev, n1, _g(e["ls"])))
        out.append("K%d L%dp L%dn %s" % (i, i, i, _g(km)))
    out += [".ends lw_channel", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(out))
    return path


def prbs7(n, seed=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1: b[k] = (seed >> k) & 1 for k < 7, then
    b[n] = b[n-6] xor b[n-7]. Not inverted; in the driver a 1 drives txp high."""
    if int(n) != n or n < 0:
        raise ValueError("n must be a non-negative integer")
    if int(seed) != seed or not 0 < seed < 128:
        raise ValueError("seed must be a non-zero 7-bit state")
    b = [(int(seed) >> k) & 1 for k in range(7)]
    while len(b) < n:
        b.append(b[-6] ^ b[-7])
    return np.array(b[:int(n)], dtype=np.int8)


def driver_pwl(bits, t_start, ui=78.125e-12, edge=20e-12, vppd=0.8):
    """(t, vdiff) corner points of the open-circuit differential waveform."""
    bits = list(bits)
    if len(bits) == 0:
        raise ValueError("empty bit pattern")
    for b in bits:
        if isinstance(b, (bool, np.bool_)) or b not in (0, 1):
            raise ValueError("bit %r is not 0 or 1" % (b,))
    if not (t_start >= 0 and ui > 0 and 0 < edge <= ui and vppd > 0):
        raise ValueError("need t_start >= 0, 0 < edge <= ui, vppd > 0")
    amp = vppd / 2.0
    t, v = [0.0], [0.0]
    level = 0.0
    for i, b in enumerate(bits):
        new = amp if b else -amp
        if new != level:
            t0 = t_start + i * ui
            if t0 > t[-1]:
                t.append(t0), v.append(level)
            t.append(t0 + edge), v.append(new)
            level = new
    return np.array(t), np.array(v)


def write_driver(path, bits, t_start, ui=78.125e-12, edge=20e-12, vppd=0.8, vcm=0.0):
    """Write `.subckt lw_driver txp txn`: two behavioural pwl(time) sources behind 50 ohm
    each, vppd open-circuit differential (half of it into a matched 100 ohm load). Both legs
    sit at vcm until t_start; bit i then starts its edge at t_start + i*ui, and the edge lasts
    `edge` (0-100 %). Raises ValueError on an empty pattern or a bit that is not 0/1."""
    bits = list(bits)
    t, v = driver_pwl(bits, t_start, ui, edge, vppd)
    nbits = len(bits)
    # pwl() carries its last segment's slope on past its last point: hold the last level
    t = np.append(t, max(t[-1], t_start + nbits * ui) + 1e-6)
    v = np.append(v, v[-1])

    def pwl(sign):
        # times to 1e-18 s over microseconds: no rounding jitter on the edges
        pts = ["%.12g, %s" % (ti, _g(vcm + sign * vi / 2)) for ti, vi in zip(t, v)]
        return ["+ " + ", ".join(pts[i:i + 6]) + ("," if i + 6 < len(pts) else "")
                for i in range(0, len(pts), 6)]

    # behavioural sources: a PWL source sets a breakpoint at every corner point, which
    # holds the lane's step at the edges; pwl() of time sets none
    out = [
        "* lw_driver: Lewvane bench driver, generated by model/lewvane/channel.py",
        "* %d bits, UI %g ps, %g ps edges, %g mVppd open-circuit differential," % (
            nbits, ui * 1e12, edge * 1e12, vppd * 1e3),
        "* %g ohm a leg; legs at %g V (0 V differential) until %g ps; 1 = txp high." % (
            R_DRV, vcm, t_start * 1e12),
        "* Bench parts: fixed values, NOT scaled by rscale/cscale.",
        ".subckt lw_driver txp txn",
        "Bdrvp dp 0 V=pwl(time,",
    ] + pwl(+1) + ["+ )", "Bdrvn dn 0 V=pwl(time,"] + pwl(-1) + [
        "+ )",
        "Rdrvp dp txp %s" % _g(R_DRV),
        "Rdrvn dn txn %s" % _g(R_DRV),
        ".ends lw_driver", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(out))
    return path


# ngspice helpers (checks and the plot)
def run_ngspice(deck_text, workdir):
    """Run ngspice in batch on deck_text in workdir; return stdout. Fails loudly."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice not found")
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    with open(os.path.join(workdir, "deck.sp"), "w") as fh:
        fh.write(deck_text)
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=workdir, capture_output=True,
                       text=True, timeout=300)
    if p.returncode != 0:
        raise RuntimeError("ngspice failed:\n" + p.stdout[-2000:] + p.stderr[-2000:])
    return p.stdout


def _read_table(path):
    rows = [l.split() for l in open(path) if l.strip() and not l.startswith(("#", "*"))]
    return np.array([[float(x) for x in r] for r in rows])


def spice_sdd21(f_start=1e7, f_stop=20e9, points_per_decade=40, line_only=True,
                loss_db=LOSS_DB):
    """(f, SDD21) of the written netlist by ngspice .ac, 50 ohm a leg at both ends."""
    with tempfile.TemporaryDirectory() as tmp:
        write_spice(os.path.join(tmp, "ch.sp"), line_only=line_only, loss_db=loss_db)
        deck = "\n".join([
            "lw_channel sdd21", ".include ch.sp",
            "Vp sp 0 dc 0 ac 0.5", "Vn sn 0 dc 0 ac 0.5 180",
            "Rsp sp txp 50", "Rsn sn txn 50",
            "Xch txp txn rxp rxn lw_channel",
            "Rlp rxp 0 50", "Rln rxn 0 50",
            ".control", "ac dec %d %g %g" % (points_per_decade, f_start, f_stop),
            "let h = 2*(v(rxp)-v(rxn))",
            "wrdata ac.txt real(h) imag(h)", "quit", ".endc", ".end", ""])
        run_ngspice(deck, tmp)
        d = _read_table(os.path.join(tmp, "ac.txt"))
    return d[:, 0], d[:, 1] + 1j * d[:, 3]


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--spice", help="also write the lw_channel subcircuit here")
    ap.add_argument("--loss", type=float, default=LOSS_DB,
                    help="dB of the line alone at 6.4 GHz (default %(default)g)")
    ap.add_argument("--plot", default=os.path.join(
        os.path.dirname(__file__), "..", "..", "doc", "plots", "channel_loss.png"))
    args = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loss = args.loss
    a, td = ladder_fit(loss)
    print("line length = %.4f m" % line_length(loss))
    print("line sdd21 at 6.4 GHz = %.3f dB" % (20 * np.log10(abs(sdd21_line([F_LOSS], loss)[0]))))
    print("T line td = %.2f ps, ladder %g ps in %d sections" % (
        td * 1e12, TAU_LADDER * 1e12, n_sections(loss)))
    fs, hs = spice_sdd21(loss_db=loss)
    hl = sdd21_line(fs, loss)
    dev = np.max(np.abs(20 * np.log10(np.abs(hs)) - 20 * np.log10(np.abs(hl))))
    print("ladder netlist (ngspice .ac) vs line, max |dB error| 10 MHz-20 GHz = %.3f" % dev)
    f = np.linspace(10e6, 20e9, 800)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f / 1e9, 20 * np.log10(np.abs(sdd21_line(f, loss))), label="line (scikit-rf RLGC)")
    ax.plot(fs / 1e9, 20 * np.log10(np.abs(hs)), "--", label="ladder netlist (ngspice .ac)")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(sdd21(f, loss))), ":", label="with TX pad + AC coupling")
    y = 20 * np.log10(abs(sdd21_line([F_LOSS], loss)[0]))
    ax.plot([F_LOSS / 1e9], [y], "ko")
    ax.annotate("%.1f dB at 6.4 GHz" % y, (F_LOSS / 1e9, y), (8.0, y + 6),
                arrowprops=dict(arrowstyle="->"))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_xlim(0, 20)
    ax.set_title("Lewvane bench channel, %.0f mm, max ladder error %.2f dB"
                 % (line_length(loss) * 1e3, dev), fontsize=9)
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(args.plot)
    print("wrote", os.path.normpath(args.plot))
    if args.spice:
        write_spice(args.spice, loss_db=loss)
        print("wrote", args.spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""wires: the lane's front end and clock path at the corner's wire load and at twice it
(command bench)."""

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lewvane import blocks, channel, measure, raw  # noqa: E402
import dco  # noqa: E402
import dco_measure  # noqa: E402
import dco_phases  # noqa: E402
import lane  # noqa: E402
import wires_measure  # noqa: E402

CODES_FILE = os.path.join(ROOT, "tests", "cases", "trained_codes.txt")
BENCH_LINE = lane.LINES["r12g8"]
UI = BENCH_LINE.ui
T_DRIVER = lane.T_DRIVER
FIRST_BIT = 16                   # bits before this one carry the channel's start
N_BITS = 127                     # one PRBS7 period: every bit once
T_RING = 4e-9                    # the ring's period at a fixed code settled (the lane's release)
T_STOP = T_DRIVER + (FIRST_BIT + N_BITS) * UI + BENCH_LINE.t_line + 0.5e-9
SCALES = (1.0, 2.0)              # LEWVANE_WIRES_SCALES adds more; the shifts compare 2 with 1
BAND_CODES = (0, 511)            # with the trained code: the fine line at the trained band
SPARE_MIN = 5.0                  # % of the fine range
PHASE_SEED = 8                   # the dco bench's worst seed at ss and ff
FINE_GRID = 256                  # phases a UI of the finer eye width printed beside the lane's
# The lane's operating-point settings, 1e8 ohm first, because with the fine pins static 1e9 ohm
# fails at ss and ff. The doubled run starts from the setting that ran the baseline.
OP_FIRST = (1e8, False)
RING_HINT = 0.85                 # the slowest ring run against the lane's frequency
WORKERS = 2                      # the loads' phase and ring runs side by side


def fail(msg):
    print(f"wires: {msg}", file=sys.stderr)
    sys.exit(1)


TRIM_PINS = ["short"] + [f"tp{k}" for k in range(6)] + [f"tn{k}" for k in range(6)]
RETIME_NETS = re.compile(r"\b(rt\d+|d[0-7]|up[0-7]|dn[0-7])\b")
SUPPLIES = ["vdd_front", "vdd_clock", "vdd_sampler"]   # lw_rx's domains that the cut keeps
SUPPLY_NETS = re.compile(r"\bvdd\w*")


def front_level(text):
    """spice/lw_rx.sp up to its samplers and clock distribution: the retimer and detector give
    way to the loads that the dco bench's phase runs put in their place (the clock loads of
    dco_phases.RETIME_LOADS, 0.5 fF on each sampler output). Ports: padp padn iref c0 c1 c2
    r0 r1 b0..b4 f0..f8 kick short tp0..tp5 tn0..tn5, the supply pins of SUPPLIES, vss. Raises
    when the cut finds no lw_rx level or a block on a supply that it has no pin for."""
    lines, skip = [], False
    for line in text.splitlines():
        if skip and line.startswith("+"):
            continue
        skip = False
        if line.startswith(".subckt lw_rx "):
            lines.append(".subckt lw_rx_front padp padn iref c0 c1 c2 r0 r1 b0 b1 b2 b3 b4 "
                         + " ".join(f"f{k}" for k in range(blocks.FINE_BITS)) + " kick "
                         + " ".join(TRIM_PINS) + " " + " ".join(SUPPLIES) + " vss")
            skip = True
        elif line.startswith(("Xret ", "Xtdet ")):
            skip = True
        elif line.startswith(".ends"):
            loads = dict(zip(("ck0", "ckl4", "ckl12"), dco_phases.RETIME_LOADS.values()))
            lines.append("* the retimer's, detector's and logic's loads in their place")
            lines += [f"Cload_{n} {n} vss {{{c * 1e15:g}f*cscale}}" for n, c in loads.items()]
            lines += [f"Cload_s{p} s{p} vss {{0.5f*cscale}}" for p in range(16)]
            lines.append(".ends lw_rx_front")
        elif RETIME_NETS.search(line) or line.startswith("* Retimer"):
            continue
        else:
            lines.append(line)
    if not any(l.startswith(".subckt lw_rx_front") for l in lines) or len(lines) < 50:
        raise ValueError("spice/lw_rx.sp: no lw_rx level found to cut")
    nets = {net for line in lines if not line.startswith(("*", ".subckt"))
            for net in SUPPLY_NETS.findall(re.sub(r"\{[^}]*\}", "", line))}
    if nets - set(SUPPLIES):
        raise ValueError("spice/lw_rx.sp: the cut level has no pin for "
                         + ", ".join(sorted(nets - set(SUPPLIES))))
    return "\n".join(lines) + "\n"


def deck(corner, vdd, header, netlist, chan, drv, codes, tmax, rshunt, ring_apart, level):
    """The front end and clock path of lw_rx (front_level, written to the file level) behind the
    lane's driver and channel, its codes as static levels: the ring free-runs at the trained
    code, and the loop's logic is left out."""
    lines = [f"Lewvane lane at fixed codes, corner {corner} (written by benches/wires.py)",
             f".include {header}", f".include {netlist}"]
    for name in ("lw_ctle.sp", "lw_dco.sp"):
        lines.append(f".include {os.path.join(ROOT, 'spice', name)}")
    lines += [f".include {level}", f".include {chan}", f".include {drv}", "",
              "Vdd vdd 0 {vdd}", f"Iref vdd iref {lane.IREF:g}",
              "Xdrv txp txn lw_driver", "Xch txp txn padp padn lw_channel",
              "* training's codes as static levels"]
    pins = (list(zip(["c0", "c1", "c2", "r0", "r1"], blocks.code_bits(codes["ctle_code"], 5)))
            + [(f"b{k}", v) for k, v in enumerate(blocks.code_bits(codes["band"], 5))]
            + [(f"f{k}", v) for k, v in enumerate(blocks.code_bits(codes["fine"],
                                                                   blocks.FINE_BITS))])
    lines += [f"V{pin} {pin} 0 {{{'vdd' if v else '0'}}}" for pin, v in pins]
    lines += ["Vkick kick 0 0", "* the inputs' short open, the offset trim at code 0"]
    lines += [f"V{pin} {pin} 0 0" for pin in TRIM_PINS]
    lines += ["Xrx padp padn iref c0 c1 c2 r0 r1 b0 b1 b2 b3 b4 "
              + " ".join(f"f{k}" for k in range(blocks.FINE_BITS)) + " kick "
              + " ".join(TRIM_PINS) + " " + " ".join(["vdd"] * len(SUPPLIES))
              + " 0 lw_rx_front", ""]
    # samplers start decided, alternately one way and the other, as in the lane
    for p in range(16):
        hi, lo = ("outp", "outn") if p % 2 else ("outn", "outp")
        lines.append(f".nodeset v(xrx.xsa{p}.{hi})={vdd:g} v(xrx.xsa{p}.{lo})=0")
    if ring_apart:
        lines.append(f".ic v(xrx.php0)={0.6 * vdd:g} v(xrx.phn0)=0")
    save = ["v(xrx.sp)", "v(xrx.sn)"] + [f"v(xrx.cks{p})" for p in range(16)]
    lines += ["", f".options klu method=trap rshunt={rshunt:g}",
              ".save " + " ".join(save), f".tran 1p {T_STOP:.6g} 0 {tmax:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def run_lane(folder, name, make_deck, first=OP_FIRST):
    """The deck with each of the lane's operating-point settings in turn, first the one given,
    until one runs clean: (rshunt, ring held apart, CPU s)."""
    problems, cpu = [], 0.0
    for rshunt, ring_apart in (first,) + tuple(t for t in lane.OP_TRIES if t != first):
        used, _, problem = lane.ngspice(folder, name, make_deck(rshunt, ring_apart))
        cpu += used
        if problem is None:
            return rshunt, ring_apart, cpu
        problems.append(f"{rshunt:g} ohm{', ring cell 0 held' if ring_apart else ''}: {problem}")
    fail(f"{name}: no clean run (" + "; ".join(problems) + f"; see {folder}/{name}.log)")


def measure_run(folder, name, bits, vdd):
    """Eye (mV, UI), worst phase error without mismatch (ps, of the sixteen mean errors), the
    greatest error in one period (ps), the ring's frequency (MHz) and the count of periods, from
    one run."""
    vec = lane.raw_vectors(folder, name + ".raw")
    t = vec("time")
    raw.check_end(t, T_STOP)
    diff = vec("v(xrx.sp)") - vec("v(xrx.sn)")
    e = measure.eye(t, diff, bits, UI, T_DRIVER + FIRST_BIT * UI, delay_range=BENCH_LINE.channel_delay)
    fine = measure.eye(t, diff, bits, UI, T_DRIVER + FIRST_BIT * UI, delay=e.delay,
                       grid=FINE_GRID)
    errors, period, n, single = wires_measure.phase_errors(
        t, [vec(f"v(xrx.cks{p})") for p in range(16)], vdd, T_RING)
    return {"eye_height_mv": e.height * 1e3, "eye_width_ui": e.width,
            "eye_width_fine_ui": fine.width, "eye_delay_ns": e.delay * 1e9,
            "phase_error_lane_ps": wires_measure.worst_abs(errors),
            "phase_error_period_ps": single,
            "dco_mhz": 1e-6 / period, "phase_periods": n}


def each_load(one, headers):
    """{tag: one(tag, header)} for every load, WORKERS loads at a time."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(headers, pool.map(one, headers, headers.values())))


class Rings:
    """Short ring runs with the training's loads (dco.run_dco) in one folder, each load's or
    temperature's header (tag), band and fine code run once: the frequency (Hz)."""

    def __init__(self, folder, netlist):
        self.folder, self.netlist, self.freq = folder, netlist, {}

    def __call__(self, tag, header, band, fine, hint):
        if (tag, band, fine) not in self.freq:
            self.freq[tag, band, fine] = dco.run_dco(self.folder, header, self.netlist, band, fine,
                                                     f"_{tag}", freq_hint=hint)[0]
        return self.freq[tag, band, fine]


def band_plan(rings, headers, codes, freq):
    """The fine line at the trained band at each load, and at the neighbouring band where the
    trained one misses 1.6 GHz or its spare: {tag: {band: (sweep, reach)}}. freq (Hz): the
    ring's frequency at each load in the lane, whose runs are sized for fine 0 (about 15 %
    slower)."""
    fines = sorted(set(BAND_CODES) | {codes["fine"]})

    def one(tag, header):
        band = codes["band"]

        def run(b, f):
            return rings(tag, header, b, f, RING_HINT * freq[tag])
        sweep = {f: run(band, f) for f in fines}
        found = {band: (sweep, wires_measure.band_reach(sweep, SPARE_MIN))}
        reach = found[band][1]
        if not reach["reaches"] and 0 <= band + reach["side"] <= dco.TOP_BAND:
            other = band + reach["side"]
            sweep = {f: run(other, f) for f in (0, dco.FINE_MID, 511)}
            found[other] = (sweep, wires_measure.band_reach(sweep, SPARE_MIN))
        return found
    return each_load(one, headers)


def temp_plan(rings, headers, temp_headers, codes, freq):
    """The dco bench's fine spare after training at the other end of 0..85 C, at each load: the
    band that fcal keeps at that load (mid-fine runs from the trained band on), the dco bench's
    fine sweep there, and at each other temperature (temp_headers[tag][t]) a mid-fine run and a
    run at the code it points to. freq (Hz): the ring's frequency at each load in the lane.
    Returns {tag: {band, pair, bands, sweep, step_pct, ends: {t: temp_spare_end's dict with
    scale, f_mid, near and f_near}}}."""
    def one(tag, header):
        bands = {codes["band"]: rings(tag, header, codes["band"], dco.FINE_MID,
                                      RING_HINT * freq[tag])}
        while (found := wires_measure.fcal_band(bands)) is None:
            band = wires_measure.next_band(bands, top=dco.TOP_BAND)
            bands[band] = rings(tag, header, band, dco.FINE_MID, min(bands.values()))
        band, pair = found
        sweep = {c: rings(tag, header, band, c, bands[band]) for c in dco.FINE_CODES}
        step_pct = dco_measure.band_steps_pct({b: bands[b] for b in pair})[0][2]
        ends = {}
        for t, other in temp_headers[tag].items():
            t_tag = f"{tag}_t{t:g}c"
            f_mid = rings(t_tag, other, band, dco.FINE_MID, bands[band])
            scale, near = wires_measure.temp_near_code(sweep, f_mid)
            f_near = f_mid
            if near != dco.FINE_MID:
                try:
                    f_near = rings(t_tag, other, band, near, f_mid)
                except blocks.DeadRing as err:
                    print(f"wires: {err}; the {t:g} C end at {tag} placed from its mid-fine run",
                          file=sys.stderr)
                    near, f_near = dco.FINE_MID, f_mid
            ends[t] = dict(wires_measure.temp_spare_end(sweep, step_pct, scale, near, f_near,
                                                        dco.local_lsb_hz),
                           scale=scale, f_mid=f_mid, near=near, f_near=f_near)
        return {"band": band, "pair": pair, "bands": bands, "sweep": sweep,
                "step_pct": step_pct, "ends": ends}
    return each_load(one, headers)


def main():
    header, netlist = blocks.env("SIGNOFF_HEADER"), blocks.env("SIGNOFF_NETLIST")
    folder, corner = blocks.env("SIGNOFF_DIR"), blocks.env("SIGNOFF_CORNER")
    os.makedirs(folder, exist_ok=True)
    vdd = blocks.header_vdd(header)
    codes = wires_measure.read_codes(CODES_FILE, corner)
    scales = SCALES
    if os.environ.get("LEWVANE_WIRES_SCALES"):
        scales = tuple(float(s) for s in os.environ["LEWVANE_WIRES_SCALES"].split(","))
    if 1.0 not in scales or 2.0 not in scales:
        raise ValueError("the wire-load scales must hold 1 and 2")
    cwire = wires_measure.header_cwire(open(header).read())
    headers = {}
    for scale in scales:
        tag = wires_measure.scale_tag(scale)
        headers[tag] = header if scale == 1.0 else dco.header_with(
            header, folder, r"\.param\s+cwire\s*=\s*", scale * cwire, f"header_{tag}.sp")
        if not math.isclose(wires_measure.header_cwire(open(headers[tag]).read()),
                            scale * cwire, rel_tol=1e-12):
            raise ValueError(f"header_{tag}.sp: cwire is not exactly {scale:g} x {cwire:g} F")
    temp = dco.header_temp(header)
    others = [t for t in dco.TEMP_ENDS if t != temp]
    if not others:
        raise ValueError(f"no other end of the temperature range from {temp:g} C")
    temp_headers = {}
    for tag, hdr in headers.items():
        temp_headers[tag] = {t: dco.header_with(hdr, folder, r"\.temp\s+", t,
                                                f"header_{tag}_{t:g}c.sp") for t in others}
        for t, path in temp_headers[tag].items():
            if (dco.header_temp(path) != t
                    or wires_measure.header_cwire(open(path).read())
                    != wires_measure.header_cwire(open(hdr).read())):
                raise ValueError(f"{path}: not the {tag} header at {t:g} C")
    for name in ("ctle_code", "band", "fine"):
        print(f"{name} = {codes[name]}")
    print(f"cwire_ff = {cwire * 1e15:g}")

    # the lane's step: the samplers' regeneration at the corner's own load, which only more
    # load can slow, so the step holds for every scale
    tau = lane.sampler_tau(os.path.join(folder, "regen"), header, netlist, vdd)
    tmax = min(lane.TMAX, lane.STEP_PER_TAU * tau)
    print(f"tmax_ps = {tmax * 1e12:.3f}")
    print(f"simulated_ns = {T_STOP * 1e9:.3f}")

    bits_tx = channel.prbs7(int(np.ceil((T_STOP - T_DRIVER) / UI)) + 8)
    chan = os.path.join(folder, "channel.sp")
    drv = os.path.join(folder, "driver.sp")
    channel.write_spice(chan)
    channel.write_driver(drv, bits_tx, T_DRIVER)
    bits = bits_tx[FIRST_BIT:FIRST_BIT + N_BITS]
    level = os.path.join(folder, "lw_rx_front.sp")
    with open(level, "w") as f:
        f.write(front_level(open(os.path.join(ROOT, "spice", "lw_rx.sp")).read()))

    # the lane at each load
    figures, first = {}, OP_FIRST
    for tag, hdr in headers.items():
        rshunt, ring_apart, cpu = run_lane(
            folder, f"lane_{tag}",
            lambda r, a: deck(corner, vdd, hdr, netlist, chan, drv, codes, tmax, r, a, level),
            first)
        first = (rshunt, ring_apart)
        print(f"rshunt_ohm_{tag} = {rshunt:g}")
        print(f"cpu_s_lane_{tag} = {cpu:.1f}")
        try:
            figures[tag] = measure_run(folder, f"lane_{tag}", bits, vdd)
        except (measure.MeasurementError, raw.RawFileError, ValueError) as err:
            fail(f"lane_{tag}: {err}")
        for k, value in figures[tag].items():
            print(f"{k}_{tag} = {value:.6g}" if isinstance(value, float)
                  else f"{k}_{tag} = {value}")

    # the phase spacing with mismatch, as the dco bench measures it, at each load: its worst
    # seeded error is what the loads can move, the nominal spacing being symmetric
    phases = each_load(lambda tag, hdr: dco_phases.run_phases(
        os.path.join(folder, f"phases_{tag}"), hdr, netlist, codes["band"], codes["fine"],
        PHASE_SEED), headers)
    for tag in headers:
        errors, _ = phases[tag]
        figures[tag]["phase_error_ps"] = wires_measure.worst_abs(errors)
        print(f"phase_error_seed{PHASE_SEED:02d}_ps_{tag} = {figures[tag]['phase_error_ps']:.4g}")

    # the band plan at each load
    rings = Rings(os.path.join(folder, "ring"), netlist)
    lane_freq = {tag: fig["dco_mhz"] * 1e6 for tag, fig in figures.items()}
    plan = band_plan(rings, headers, codes, lane_freq)
    for tag, bands in plan.items():
        for band, (sweep, reach) in bands.items():
            prefix = "" if band == codes["band"] else f"band{band:02d}_"
            for f in sorted(sweep):
                print(f"{prefix}f_fine{f:03d}_mhz_{tag} = {sweep[f] / 1e6:.2f}")
            print(f"{prefix}fine_code_{tag} = {reach['code']:.1f}")
            print(f"{prefix}fine_spare_pct_{tag} = {reach['spare_pct']:.2f}")
        reached = [b for b, (_, r) in bands.items() if r["reaches"]]
        print(f"band_reaching_{tag} = {reached[0] if reached else -1}")

    # the fine spare after training at the other end of 0..85 C at each load
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    temps = temp_plan(rings, headers, temp_headers, codes, lane_freq)
    for tag, found in temps.items():
        print(f"temp_band_{tag} = {found['band']}")
        for band in sorted(found["bands"]):
            print(f"f_band{band:02d}_fine{dco.FINE_MID}_mhz_{tag} = "
                  f"{found['bands'][band] / 1e6:.2f}")
        print(f"temp_band_step_pct_{tag} = {found['step_pct']:.3f}")
        for c in dco.FINE_CODES:
            print(f"temp_f_fine{c:03d}_mhz_{tag} = {found['sweep'][c] / 1e6:.2f}")
        first = next(iter(found["ends"].values()))
        print(f"temp_fine_code_{tag} = {first['code']:.1f}")
        for t, end in found["ends"].items():
            print(f"temp_f_fine{dco.FINE_MID}_{t:g}c_mhz_{tag} = {end['f_mid'] / 1e6:.2f}")
            print(f"temp_drift_{t:g}c_pct_{tag} = {100.0 * (end['scale'] - 1):.3f}")
            print(f"temp_near_code_{t:g}c_{tag} = {end['near']}")
            print(f"temp_f_near_{t:g}c_mhz_{tag} = {end['f_near'] / 1e6:.2f}")
            print(f"temp_code_{t:g}c_{tag} = {end['code_other']:.1f}")
            print(f"temp_drift_{t:g}c_codes_{tag} = {end['drift']:.1f}")
            print(f"temp_code_{t:g}c_low_{tag} = {end['low']:.1f}")
            print(f"temp_code_{t:g}c_high_{tag} = {end['high']:.1f}")
            print(f"temp_spare_{t:g}c_low_pct_{tag} = {end['spare_low']:.2f}")
            print(f"temp_spare_{t:g}c_high_pct_{tag} = {end['spare_high']:.2f}")
        print(f"temp_placement_codes_{tag} = {first['placement']:.1f}")
        print(f"temp_spare_pct_{tag} = {min(e['spare'] for e in found['ends'].values()):.2f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s_temp = {after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime:.0f}")

    for name, value in wires_measure.shifts(figures["1x"], figures["2x"]).items():
        print(f"{name} = {value:.4g}")
    lane_shift = figures["2x"]["phase_error_lane_ps"] - figures["1x"]["phase_error_lane_ps"]
    print(f"phase_error_lane_shift_ps = {lane_shift:.4g}")
    loss = wires_measure.loss_pct(figures["1x"]["eye_width_fine_ui"],
                                  figures["2x"]["eye_width_fine_ui"])
    print(f"eye_width_loss_fine_pct = {loss:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.NgspiceError, blocks.UnsetVariable, measure.MeasurementError,
            raw.RawFileError, ValueError, KeyError, OSError) as err:
        print(f"wires bench failed: {err}", file=sys.stderr)
        sys.exit(1)

"""Seeded threshold mismatch for the mismatch benches.

The kit has no mismatch models, so every transistor of a bench's copy of a block gets its own
BSIM-CMG instance parameter delvtrand, sigma 10 mV / sqrt(nfin). A positive delvtrand lowers
|Vth| of either device type.
"""

import re

import numpy as np

SIGMA_1FIN = 0.010          # V, threshold sigma of a one-fin device
MODELS = ("nmos_lvt", "pmos_lvt")


class MismatchError(ValueError):
    """The netlist does not hold the block, or a device line cannot be read."""


def subckt(netlist, name):
    """Lines of `.subckt name ... .ends` in netlist text, both ends included."""
    lines = netlist.splitlines()
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise MismatchError(f"subcircuit {name} defined twice")
            start = k
    if start is None:
        raise MismatchError(f"subcircuit {name} not in the netlist")
    for k in range(start + 1, len(lines)):
        words = lines[k].split()
        if words and words[0].lower() == ".ends":
            return lines[start:k + 1]
        if words and words[0].lower() == ".subckt":
            break
    raise MismatchError(f"subcircuit {name} has no .ends")


def _nfin(words, line):
    for word in words:
        m = re.fullmatch(r"nfin=([0-9.eE+-]+)", word, re.I)
        if m:
            nfin = float(m.group(1))
            if not nfin >= 1:
                raise MismatchError(f"bad fin count: {line}")
            return nfin
    raise MismatchError(f"device without nfin: {line}")


def with_mismatch(netlist, name, new_name, rng, sigma_1fin=SIGMA_1FIN):
    """A copy of subcircuit `name` renamed `new_name`, every transistor given delvtrand drawn
    from rng (a numpy Generator) in the order of the netlist. Returns (text, draws) with draws a
    list of (device, nfin, delvtrand in V)."""
    body = subckt(netlist, name)
    out, draws = [], []
    head = body[0].split()
    out.append(" ".join([head[0], new_name] + head[2:]))
    for line in body[1:]:
        words = line.split()
        is_device = (len(words) >= 6 and words[0][0] in "MmNn"
                     and words[5].lower() in MODELS)
        if is_device:
            if any(w.lower().startswith("delvtrand=") for w in words):
                raise MismatchError(f"device already carries delvtrand: {line}")
            nfin = _nfin(words[6:], line)
            dvt = float(rng.normal(0.0, sigma_1fin / np.sqrt(nfin)))
            draws.append((words[0], nfin, dvt))
            out.append(f"{line} delvtrand={dvt:.6e}")
        elif words and words[0][0] in "MmNn":
            raise MismatchError(f"unreadable device line: {line}")
        else:
            out.append(line)
    if not draws:
        raise MismatchError(f"subcircuit {name} holds no transistor")
    return "\n".join(out), draws


def check_copy(netlist, name, new_name, gate, dvt):
    """A copy of subcircuit `name` in which only the one transistor whose gate is the net `gate`
    carries delvtrand = dvt."""
    out, hits = [], 0
    for line in subckt(netlist, name):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([words[0], new_name] + words[2:])
        elif (len(words) >= 6 and words[5].lower() in MODELS
              and words[2].lower() == gate.lower()):
            line = f"{line} delvtrand={dvt:.6e}"
            hits += 1
        out.append(line)
    if hits != 1:
        raise MismatchError(f"{hits} transistors of {name} have their gate on {gate}, not one")
    return "\n".join(out)


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1) of a list of finite numbers, at least two."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise ValueError("need at least two values")
    if not np.all(np.isfinite(x)):
        raise ValueError("a value is not finite")
    return float(np.mean(x)), float(np.std(x, ddof=1))

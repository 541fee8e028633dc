"""Reader for ngspice raw files, and the checks that a run's output is whole."""

import os
import re
from typing import NamedTuple

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated, garbled or lacks what the caller needs."""


class Plot(NamedTuple):
    vectors: dict  # name -> numpy array (float64, or complex128 for a complex plot)
    header: dict   # title, date, plotname, flags, n_variables, n_points, variables, ...


_HEADER_KEYS = {
    "title": "title",
    "date": "date",
    "command": "command",
    "plotname": "plotname",
    "flags": "flags",
    "no. variables": "n_variables",
    "no. points": "n_points",
    "option": "option",
    "offset": "offset",
    "dimensions": "dimensions",
}


def _parse_header(data, pos, path):
    """Parse one plot's header from byte offset pos; return (header, data start, format)."""
    header = {"variables": []}
    in_variables = False
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a 'Binary:' or 'Values:' line "
                               "(truncated or not an ngspice raw file)")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower() if ":" in line else ""
        if key in ("binary", "values"):
            return header, pos, key
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            header["variables"].append((fields[1], fields[2]))
            continue
        in_variables = False
        if key == "variables":
            in_variables = True
        elif key in _HEADER_KEYS:
            header[_HEADER_KEYS[key]] = line.split(":", 1)[1].strip()
        elif line.strip():
            if not header.get("title"):
                raise RawFileError(f"{path}: not an ngspice raw file (first line {line!r})")
            header.setdefault("other", []).append(line)


def _to_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks a valid '{key}' field") from None


def _plot_shape(header, path):
    n_vars = _to_int(header, "n_variables", path)
    n_points = _to_int(header, "n_points", path)
    names = [name for name, _ in header["variables"]]
    if len(names) != n_vars:
        raise RawFileError(f"{path}: header says {n_vars} variables but lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a vector name appears twice in {names}")
    flags = header.get("flags", "real").lower().split()
    if "complex" in flags:
        complex_ = True
    elif "real" in flags:
        complex_ = False
    else:
        raise RawFileError(f"{path}: unknown Flags {header.get('flags')!r} (real or complex)")
    return names, n_points, complex_


def _read_binary(data, pos, names, n_points, complex_, path):
    width = 2 if complex_ else 1
    n_doubles = len(names) * n_points * width
    n_bytes = 8 * n_doubles
    have = len(data) - pos
    if have < n_bytes:
        whole = have // (8 * len(names) * width)
        raise RawFileError(f"{path}: truncated: header says {n_points} points, file holds "
                           f"{whole} whole points" + (" and a partial point"
                                                      if have % (8 * len(names) * width)
                                                      else ""))
    values = np.frombuffer(data, dtype="<f8", count=n_doubles, offset=pos)
    values = values.reshape(n_points, len(names), width)
    if complex_:
        table = values[..., 0] + 1j * values[..., 1]
    else:
        table = values[..., 0].copy()
    return table, pos + n_bytes


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"


def _read_ascii(data, pos, names, n_points, complex_, path):
    """Parse the Values: section; stops after n_points points (another plot may follow)."""
    text = data[pos:].decode("latin-1")  # one character a byte: offsets carry over
    table = np.empty((n_points, len(names)), dtype=complex if complex_ else float)
    value = re.compile(rf"^\s*({_NUMBER})(?:\s*,\s*({_NUMBER}))?\s*$", re.I)
    indexed = re.compile(r"^\s*(\d+)\s+(.*)$")
    row, col = -1, len(names)
    offset = 0
    while offset < len(text):
        end = text.find("\n", offset)
        end = len(text) if end < 0 else end
        line = text[offset:end]
        if row == n_points - 1 and col == len(names):
            break  # plot complete; leave offset at this line
        offset = end + 1
        if not line.strip():
            continue
        if col == len(names):  # a new point starts with its index
            m = indexed.match(line)
            if not m or int(m.group(1)) != row + 1:
                raise RawFileError(f"{path}: garbled data at point {row + 1}: {line!r}")
            row, col = row + 1, 0
            line = m.group(2)
        m = value.match(line)
        if not m:
            raise RawFileError(f"{path}: garbled value at point {row}: {line!r}")
        if complex_:
            if m.group(2) is None:
                raise RawFileError(f"{path}: complex plot with a real value at point {row}")
            table[row, col] = complex(float(m.group(1)), float(m.group(2)))
        else:
            table[row, col] = float(m.group(1))
        col += 1
    if row < n_points - 1 or col < len(names):
        whole = row if col < len(names) else row + 1
        partial = " and a partial point" if 0 < col < len(names) else ""
        raise RawFileError(f"{path}: truncated: header says {n_points} points, file holds "
                           f"{max(whole, 0)} whole points{partial}")
    return table, pos + min(offset, len(text))


def read_raw_plots(path):
    """Every plot of an ngspice raw file, in file order, as a list of Plot."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawFileError(f"raw file not found: {path} (did the simulation write it?)")
    with open(path, "rb") as f:
        data = f.read()
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file (the simulation wrote nothing)")
    plots = []
    pos = 0
    while pos < len(data):
        if not data[pos:].strip():
            break
        header, pos, fmt = _parse_header(data, pos, path)
        names, n_points, complex_ = _plot_shape(header, path)
        reader = _read_binary if fmt == "binary" else _read_ascii
        table, pos = reader(data, pos, names, n_points, complex_, path)
        header["n_variables"] = len(names)
        header["n_points"] = n_points
        header["format"] = "binary" if fmt == "binary" else "ascii"
        vectors = {}
        for i, name in enumerate(names):
            vectors[name] = table[:, i]
            m = re.fullmatch(r"(.+)#branch", name, re.I)
            if m:  # a source's current under both spellings
                vectors.setdefault(f"i({m.group(1)})", table[:, i])
        plots.append(Plot(vectors, header))
    return plots


def read_raw(path, plot=0):
    """One plot of an ngspice raw file (binary or ascii) -> Plot(vectors, header).

    plot: index in the file (0 is the first) or the plot's name (e.g. 'Transient Analysis').
    Raises RawFileError on a missing or empty file, an unknown format, a garbled header, or a
    truncated plot (fewer points than the header says, or a partial point).

    A plot is an ASCII header (Title, Date, Plotname, Flags real or complex, No. Variables,
    No. Points, Variables, then Binary: or Values:) followed by the data point by point, each
    point's variables in header order. Binary data are little-endian doubles, two a complex
    value (the scale too); ASCII data are ``index<tab>value`` for a point's first variable and
    ``<tab>value`` for the rest (``re,im`` when complex). A file may hold several plots.
    Units are the simulator's; a voltage source's current, ``i(vdd)`` or ``vdd#branch``
    (both names are kept), is positive into its + terminal, so a supply that delivers power
    shows a negative current.
    """
    plots = read_raw_plots(path)
    if isinstance(plot, str):
        for p in plots:
            if p.header.get("plotname", "").lower() == plot.lower():
                return p
        raise RawFileError(f"{path}: no plot named {plot!r}; plots are "
                           f"{[p.header.get('plotname') for p in plots]}")
    if not 0 <= plot < len(plots):
        raise RawFileError(f"{path}: asked for plot {plot}, file holds {len(plots)}")
    return plots[plot]


def require(vectors, names):
    """Raise RawFileError naming every vector of names that vectors lacks."""
    if isinstance(names, str):
        names = [names]
    missing = [n for n in names if n not in vectors]
    if missing:
        raise RawFileError(f"missing vector(s) {missing}; the raw file holds {sorted(vectors)}")
    for n in names:
        if not np.all(np.isfinite(vectors[n])):
            raise RawFileError(f"vector {n} holds NaN or infinite values")


def check_end(time, t_end, tol=1e-13):
    """Raise RawFileError when the run stopped short of t_end (s).

    ngspice can abort a transient (time step too small) and still exit with code 0, leaving a
    raw file that ends early. tol (s) absorbs rounding of the last time point.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise RawFileError(f"run holds {time.size} time point(s); expected a transient to "
                           f"{t_end:.4g} s")
    if not np.all(np.diff(time) >= 0):
        raise RawFileError("time vector is not monotonic (garbled raw file)")
    if time[-1] < t_end - tol:
        raise RawFileError(f"run stopped at {time[-1]:.6g} s, short of its end time "
                           f"{t_end:.6g} s (ngspice aborted; see its log)")

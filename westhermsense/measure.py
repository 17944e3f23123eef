"""Counts and frequencies from ngspice waveforms."""

from __future__ import annotations

from pathlib import Path

import numpy as np

__all__ = [
    "WaveformError",
    "TruncatedWaveform",
    "MissingVector",
    "WindowError",
    "TooFewEdges",
    "read_raw",
    "rising_edges",
    "falling_edges",
    "edges",
    "count_rising_edges",
    "count_edges",
    "mean_frequency",
]

#: Default hysteresis of the edge detector, volts.
HYSTERESIS_V = 0.05


class WaveformError(ValueError):
    """A raw file that cannot be read as one real-valued ngspice plot."""


class TruncatedWaveform(WaveformError):
    """A raw file that ends before the data its header declares."""


class MissingVector(WaveformError):
    """A vector asked for is not in the raw file."""


class WindowError(ValueError):
    """A measurement window that is empty or not inside the waveform."""


class TooFewEdges(ValueError):
    """Fewer rising edges in a window than a measurement needs."""


_DATA_MARKERS = (b"Binary:\n", b"Values:\n")
_DOUBLE = np.dtype("<f8")


def read_raw(path, names=None) -> dict[str, np.ndarray]:
    """Read the one real-valued plot of an ngspice raw file.

    ``path``: the file ``write`` made, binary or ASCII.
    ``names``: vector names to return (case-free, e.g. ``"v(vco)"``); None
    returns every vector. ``time`` is always returned for a transient.

    Returns {lower-cased name: float64 array}, each of the declared number of
    points. A file whose data stops short of ``No. Points``, or ends in a
    partial record, raises ``TruncatedWaveform``; a name not in the file
    raises ``MissingVector``.
    """
    data = Path(path).read_bytes()
    header, body, binary = _split_header(data, path)
    fields, variables = _parse_header(header, path)

    n_vars = len(variables)
    n_points = fields["points"]
    if binary:
        table = _binary_values(body, n_points, n_vars, path)
    else:
        table = _ascii_values(body, n_points, n_vars, path)

    vectors = {name: table[:, k].copy() for k, name in enumerate(variables)}
    if names is None:
        return vectors
    wanted = [name.lower() for name in names]
    if "time" in vectors and "time" not in wanted:
        wanted.insert(0, "time")
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise MissingVector(
            f"{path}: no vector {', '.join(missing)} "
            f"(the file holds {', '.join(variables)})"
        )
    return {name: vectors[name] for name in wanted}


def _split_header(data: bytes, path) -> tuple[str, bytes, bool]:
    """Split a raw file at its ``Binary:``/``Values:`` line."""
    found = [(data.find(m), m) for m in _DATA_MARKERS]
    found = [(i, m) for i, m in found if i >= 0 and (i == 0 or data[i - 1] == 0x0A)]
    if not found:
        raise TruncatedWaveform(f"{path}: header ends before the data section")
    start, marker = min(found)
    header = data[:start].decode("ascii", errors="replace")
    return header, data[start + len(marker):], marker == b"Binary:\n"


def _parse_header(header: str, path) -> tuple[dict, list[str]]:
    """Read the flags, the point count and the variable names."""
    lines = header.splitlines()
    fields: dict = {}
    variables: list[str] = []
    k = 0
    while k < len(lines):
        key, _, value = lines[k].partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key == "flags":
            fields["flags"] = value.strip().lower().split()
        elif key == "no. variables":
            fields["variables"] = _header_int(value, key, path)
        elif key == "no. points":
            fields["points"] = _header_int(value, key, path)
        k += 1
    for key in ("flags", "variables", "points"):
        if key not in fields:
            raise WaveformError(f"{path}: header lacks its '{key}' line")
    if fields["variables"] == 0:
        raise WaveformError(f"{path}: the plot has no variables")
    if "complex" in fields["flags"] or "real" not in fields["flags"]:
        raise WaveformError(
            f"{path}: flags {' '.join(fields['flags'])}: only real data is read"
        )

    if k == len(lines):
        raise WaveformError(f"{path}: header lacks its 'Variables:' list")
    first = lines[k].partition(":")[2].split()
    entries = [first] if first else []
    entries += [line.split() for line in lines[k + 1:] if line.strip()]
    if len(entries) != fields["variables"]:
        raise WaveformError(
            f"{path}: {len(entries)} variables listed, "
            f"{fields['variables']} declared"
        )
    for index, entry in enumerate(entries):
        if len(entry) < 3 or entry[0] != str(index):
            raise WaveformError(f"{path}: unreadable variable line {entry}")
        variables.append(entry[1].lower())
    return fields, variables


def _header_int(value: str, key: str, path) -> int:
    try:
        number = int(value.strip())
    except ValueError:
        raise WaveformError(f"{path}: '{key}' is not a count: {value.strip()!r}")
    if number < 0:
        raise WaveformError(f"{path}: '{key}' is negative")
    return number


def _binary_values(body: bytes, n_points: int, n_vars: int, path) -> np.ndarray:
    """Little-endian doubles, one record of n_vars a point."""
    record = n_vars * _DOUBLE.itemsize
    expected = n_points * record
    if len(body) < expected:
        whole, partial = divmod(len(body), record)
        raise TruncatedWaveform(
            f"{path}: {whole} of {n_points} points"
            + (f" and a partial record of {partial} bytes" if partial else "")
        )
    if len(body) > expected:
        raise WaveformError(
            f"{path}: {len(body) - expected} bytes after the {n_points} declared "
            "points (one plot a file is read)"
        )
    return np.frombuffer(body, dtype=_DOUBLE).reshape(n_points, n_vars)


def _ascii_values(body: bytes, n_points: int, n_vars: int, path) -> np.ndarray:
    """Records of ``index value`` then one ``value`` a line, blank-separated."""
    text = body.decode("ascii", errors="replace")
    tokens = text.split()
    per_record = n_vars + 1
    if len(tokens) < n_points * per_record:
        whole, partial = divmod(len(tokens), per_record)
        raise TruncatedWaveform(
            f"{path}: {whole} of {n_points} points"
            + (" and a partial record" if partial else "")
        )
    if len(tokens) > n_points * per_record:
        raise WaveformError(
            f"{path}: data after the {n_points} declared points "
            "(one plot a file is read)"
        )
    if tokens and not text.endswith("\n"):
        # ngspice ends every value with a newline; without it the last
        # number may have lost digits.
        raise TruncatedWaveform(f"{path}: the last value is cut short")
    records = np.array(tokens, dtype=str).reshape(n_points, per_record)
    numbered = records[:, 0] == np.arange(n_points).astype(str)
    if not np.all(numbered):
        point = int(np.argmin(numbered))
        raise WaveformError(f"{path}: record {point} is numbered {records[point, 0]!r}")
    try:
        return records[:, 1:].astype(float)
    except ValueError as error:
        raise WaveformError(f"{path}: a value is not a number ({error})") from None


def rising_edges(t, v, threshold: float, hysteresis: float = HYSTERESIS_V) -> np.ndarray:
    """Times (s) at which ``v`` rises through ``threshold`` (V).

    A sample at or above ``threshold`` makes an edge when the last sample
    before it that was either at/above ``threshold`` or below
    ``threshold - hysteresis`` was below ``threshold - hysteresis``: the
    signal must have fallen clear of the threshold since the last edge. A
    waveform starting between the two levels has no edge until it has been
    below the lower one. The edge time interpolates linearly between the
    sample before the crossing and the sample at/above the threshold.
    """
    t, v = _checked(t, v, hysteresis)
    high = v >= threshold
    low = v < threshold - hysteresis
    before = _last_marked_before(high, low)
    armed = np.zeros(len(v), dtype=bool)
    has_mark = before >= 0
    armed[has_mark] = low[before[has_mark]]
    i = np.flatnonzero(high & armed)
    # Between the arming sample and i every sample lies below the threshold,
    # so v[i-1] < threshold <= v[i].
    t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t, v, threshold: float, hysteresis: float = HYSTERESIS_V) -> np.ndarray:
    """Times (s) at which ``v`` falls through ``threshold`` (V).

    The mirror of ``rising_edges`` on the same two levels: a sample below
    ``threshold - hysteresis`` makes a falling edge when the last sample
    before it that was either at/above ``threshold`` or below
    ``threshold - hysteresis`` was at/above ``threshold``. The edge lies
    where ``v`` last fell through ``threshold`` on the way down, between that
    high sample and the next one, so rising and falling edges alternate.
    """
    t, v = _checked(t, v, hysteresis)
    high = v >= threshold
    low = v < threshold - hysteresis
    before = _last_marked_before(high, low)
    armed = np.zeros(len(v), dtype=bool)
    has_mark = before >= 0
    armed[has_mark] = high[before[has_mark]]
    k = before[low & armed]
    # Between the high sample k and the low sample every sample lies below
    # the threshold, so v[k] >= threshold > v[k+1].
    t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges(t, v, threshold: float, hysteresis: float = HYSTERESIS_V) -> np.ndarray:
    """Times (s) of the rising and the falling edges of ``v``, in order."""
    return np.sort(np.concatenate((rising_edges(t, v, threshold, hysteresis),
                                   falling_edges(t, v, threshold, hysteresis))))


def _checked(t, v, hysteresis) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must be >= 0 V, not {hysteresis}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, v


def _last_marked_before(high, low) -> np.ndarray:
    """Index of the last sample before each one that was high or low, -1 for none."""
    index = np.arange(len(high))
    last_marked = np.maximum.accumulate(np.where(high | low, index, -1))
    return np.concatenate(([-1], last_marked[:-1]))


def _window_checked(t, t_start, t_stop) -> None:
    t = np.asarray(t, dtype=float)
    if len(t) == 0:
        raise WindowError("empty waveform")
    if not t_start < t_stop:
        raise WindowError(f"window ({t_start}, {t_stop}] s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise WindowError(
            f"window ({t_start}, {t_stop}] s is not inside the waveform "
            f"[{t[0]}, {t[-1]}] s"
        )


def _in_window(found, t_start, t_stop) -> np.ndarray:
    return found[(found > t_start) & (found <= t_stop)]


def count_rising_edges(
    t, v, t_start: float, t_stop: float, threshold: float,
    hysteresis: float = HYSTERESIS_V,
) -> int:
    """Number of rising edges with t_start < t_edge <= t_stop (times in s).

    Raises ``WindowError`` if the window starts before the waveform or
    reaches past its end.
    """
    _window_checked(t, t_start, t_stop)
    return int(len(_in_window(rising_edges(t, v, threshold, hysteresis), t_start, t_stop)))


def count_edges(
    t, v, t_start: float, t_stop: float, threshold: float,
    hysteresis: float = HYSTERESIS_V,
) -> int:
    """Number of edges of both kinds with t_start < t_edge <= t_stop (times in s).

    This is the count of a conversion: the logic takes the ring's rising and
    falling edges. Raises ``WindowError`` as ``count_rising_edges`` does.
    """
    _window_checked(t, t_start, t_stop)
    return int(len(_in_window(edges(t, v, threshold, hysteresis), t_start, t_stop)))


def mean_frequency(
    t, v, t_start: float, t_stop: float, threshold: float,
    hysteresis: float = HYSTERESIS_V,
) -> float:
    """Mean frequency (Hz) from the first to the last rising edge in the window.

    f = (n - 1) / (t_last - t_first) over the n edges with
    t_start < t_edge <= t_stop. Raises ``TooFewEdges`` if n < 2.
    """
    _window_checked(t, t_start, t_stop)
    found = _in_window(rising_edges(t, v, threshold, hysteresis), t_start, t_stop)
    if len(found) < 2:
        raise TooFewEdges(
            f"{len(found)} rising edge(s) in ({t_start}, {t_stop}] s; "
            "a frequency needs two"
        )
    return float((len(found) - 1) / (found[-1] - found[0]))

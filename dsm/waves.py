# Waveform reading and sampling

import math
import os
import sys
import re

import numpy as np


class WaveformError(Exception):
    pass


def vector_key(name):
    # Match v(node) and a bare node alike, because ngspice keeps either spelling
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^(),]+)\)", name)
    return match.group(1).strip() if match else name


def parse_header(line, path):
    columns = line.split()
    if not columns:
        raise WaveformError(f"{path}: empty header line")
    try:
        float(columns[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no header of vector names (set wr_vecnames before wrdata)")

    # Pair each value column with its own time column
    paired = len(columns) % 2 == 0 and all(
        columns[index].lower() == "time" for index in range(0, len(columns), 2))
    if paired:
        return {index + 1: (index, columns[index + 1]) for index in range(0, len(columns), 2)}
    if columns[0].lower() == "time" and all(name.lower() != "time" for name in columns[1:]):
        return {index: (0, columns[index]) for index in range(1, len(columns))}
    raise WaveformError(f"{path}: header is neither time/value pairs nor one time column: {line.strip()}")


def read_rows(lines, width, path):
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns where the header has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsable line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    return np.array(rows)


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty file")

    columns = parse_header(lines[0], path)
    table = read_rows(lines[1:], len(lines[0].split()), path)

    # Look up each requested vector once
    waves = {}
    for name in names:
        found = [index for index, (_, header_name) in columns.items()
                 if vector_key(header_name) == vector_key(name)]
        if not found:
            present = " ".join(header_name for _, header_name in columns.values())
            raise WaveformError(f"{path}: no vector {name} (the file holds: {present})")
        if len(found) > 1:
            raise WaveformError(f"{path}: vector {name} appears {len(found)} times")
        time_index = columns[found[0]][0]
        t = table[:, time_index].copy()
        v = table[:, found[0]].copy()
        steps = np.diff(t)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 3
            raise WaveformError(f"{path}:{row}: time does not increase for {name}")
        waves[name] = (t, v)
    return waves


def crossings(t, v, threshold, edge):
    above = v >= threshold
    if edge == "rise":
        segments = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        segments = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    fraction = (threshold - v[segments]) / (v[segments + 1] - v[segments])
    return t[segments] + fraction * (t[segments + 1] - t[segments])


def sample(t, v, times):
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveformError(
            f"truncated waveform: sample time {times.min():.4g} to {times.max():.4g} s "
            f"outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, v)


def window_max(t, v, start, stop):
    ends = sample(t, v, [start, stop])
    inside = v[(t > start) & (t < stop)]
    return float(max(ends.max(), inside.max(initial=-np.inf)))


def environment_value(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise WaveformError(f"environment variable {name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"environment variable {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise WaveformError(f"environment variable {name} is not finite: {text!r}")
    return value


def environment_path(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise WaveformError(f"environment variable {name} is not set")
    return text


def report(script, measure):
    """Run a measurement, print its figures as name = value lines, and return the exit code."""
    try:
        figures = measure()
    except WaveformError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0

"""Figures computed from simulated waveforms."""

import math

import numpy as np

PERIOD = 1 / 6.144e6
FULL_SCALE = 0.6


class MeasureError(ValueError):
    pass


def read_text(path):
    """The whole of a text file that a deck wrote, or a MeasureError that names it."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def spice_lines(text):
    """A SPICE netlist's lines with continuations joined and comments, inline ones too, left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_table(path, header=None, columns=None):
    """Rows of numbers after one header line, as an array. `header` names the header's words exactly, and
    `columns` gives their count where the names vary."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if header is not None and names != list(header):
        raise MeasureError(f"{path}: first line is not '{' '.join(header)}'")
    width = len(names) if columns is None else columns
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_text(path).splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    data = read_table(path, header=names)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column '{name}' (have {', '.join(sorted(waves))})")
    return waves[name]


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError(
            f"sample times {instants[0]:.4g} to {instants[-1]:.4g} s fall outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def average(time, values, start, end):
    """Time average of a waveform between two instants."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s is not inside the waveform")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    levels = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (levels[1:] + levels[:-1]) / 2) / (end - start))


def triangular_density(bits, settle=32, count=160):
    """Share of ones over `count` bits after `settle`, weighted by a triangular window."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < settle + count:
        raise MeasureError(f"{bits.size} bits, need {settle + count}")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    window = np.bartlett(count + 2)[1:-1]
    return float(np.dot(window, bits[settle:settle + count]) / window.sum())


def dc_error_pct(density, vin, full_scale=FULL_SCALE):
    """|(2d - 1) FS - vin| as a share of full scale, in percent."""
    if not 0 <= density <= 1:
        raise MeasureError(f"density {density} outside 0 to 1")
    return abs((2 * density - 1) * full_scale - vin) / full_scale * 100


def count_rings(time, values, start, threshold=1e-3, every=None, offset=0.0, end=None):
    """Crossings of the final value by more than `threshold` after `start`.

    The final value is the last sample. With `every`, the waveform is first sampled once a period at
    start + offset + k every, as for a common mode that is refreshed each cycle.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if end is not None:
        if end <= start:
            raise MeasureError("end is not after start")
        keep = time <= end
        time, values = time[keep], values[keep]
    if start >= time[-1]:
        raise MeasureError(f"start {start:.4g} s is after the waveform ends ({time[-1]:.4g} s)")
    if every is not None:
        if every <= 0:
            raise MeasureError("sampling period must be positive")
        steps = int(math.floor((time[-1] - start - offset) / every + 1e-9)) + 1
        if steps < 3:
            raise MeasureError("fewer than three samples after the start")
        picked = sample(time, values, start + offset + every * np.arange(steps))
    else:
        picked = values[time >= start]
    final = picked[-1]
    sides = np.where(picked > final + threshold, 1, np.where(picked < final - threshold, -1, 0))
    sides = sides[sides != 0]
    return int(np.count_nonzero(np.diff(sides)))


def settle_time(time, values, start, end, tolerance=1e-3):
    """Time after `start` until the waveform stays within tolerance x step of its value at `end`."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s is not inside the waveform")
    initial, final = sample(time, values, [start, end])
    step = final - initial
    if step == 0:
        raise MeasureError("no step between start and end")
    inside = (time >= start) & (time <= end)
    window_time = time[inside]
    error = np.abs(values[inside] - final)
    outside = np.nonzero(error > abs(step) * tolerance)[0]
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= window_time.size:
        return end - start, step
    return window_time[last + 1] - start, step


def high_intervals(time, clock, level):
    """(rise, fall) instants of every complete high pulse of a clock, interpolated at level."""
    above = clock > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    instants = []
    for index in edges:
        before, after = clock[index] - level, clock[index + 1] - level
        instants.append((time[index] + (time[index + 1] - time[index]) * before / (before - after),
                         bool(above[index + 1])))
    pulses = []
    for (start, rising), (stop, falling) in zip(instants, instants[1:]):
        if rising and not falling:
            pulses.append((start, stop))
    return pulses


def slew_time(time, values, start, end, share=0.1):
    """Time after `start` until the waveform first comes within `share` of the step from its value at `end`.

    This is the large-signal part of a step: slewing plus about two time constants of linear settling.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    initial, final = sample(time, values, [start, end])
    if initial == final:
        raise MeasureError("no step between start and end")
    inside = (time >= start) & (time <= end)
    near = np.nonzero(np.abs(values[inside] - final) < share * abs(final - initial))[0]
    if near.size == 0:
        return float(end - start)
    return float(time[inside][near[0]] - start)

"""Cutoff, group delay, THD, integrated noise, averages and in-place gm from ngspice results."""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Numbers written by ngspice's wrdata, as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_record(path, columns):
    """A transient's wrdata record, (time, value) pairs, with one row for each time it prints.

    At a clock edge ngspice can take steps of about 1e-16 s, which wrdata's eleven digits
    print as the same time, with values that differ in their tenth digit. Of rows that print
    the same time the last is kept.
    """
    table = read_table(path, columns)
    times = table[:, 0::2]
    if not np.all(times == times[:, :1]):
        raise MeasureError(f"{path}: the time columns of a row differ")
    keep = np.concatenate([table[1:, 0] != table[:-1, 0], [True]])
    return table[keep]


def _increasing(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{what} needs at least two points")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} must be finite and strictly increasing")
    return x


def cutoff_hz(freq, gain):
    """The -3 dB frequency of a low-pass response, against its gain at the lowest frequency.

    gain may be complex or a magnitude. The first falling crossing is interpolated in log
    frequency and dB. A response that never falls 3 dB, or rises first, is an error.
    """
    freq = _increasing(freq, "frequency")
    magnitude = np.abs(np.asarray(gain))
    if magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude)):
        raise MeasureError("gain must be finite and match the frequencies")
    if magnitude[0] <= 0:
        raise MeasureError("gain at the lowest frequency is zero")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    if np.max(level) > 3:
        raise MeasureError(f"gain rises {np.max(level):.1f} dB above its low-frequency value, so this is no low-pass response")
    below = np.nonzero(level <= -3.0103)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB")
    k = below[0]
    if k == 0:
        raise MeasureError("the gain is already 3 dB down at the first point")
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = level[k - 1], level[k]
    return 10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))


def thd_db(time, signal, f0, periods, harmonics=9, points_per_period=512, start=None):
    """THD of `periods` whole periods of f0 in a transient record, in dB.

    The window is the end of the record, or begins at `start` when that is given. The
    record is resampled onto a uniform grid (ngspice steps are not uniform), so the
    window holds an exact number of periods and no leakage window is needed.
    """
    time = _increasing(time, "time")
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("signal must be finite and match the time points")
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("f0 must be positive and periods a whole number")
    length = periods / f0
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise MeasureError(f"the record is {time[-1] - time[0]:.3g} s long, shorter than {periods} periods")
    count = int(periods * points_per_period)
    if (harmonics + 1) * periods >= count // 2:
        raise MeasureError("too few points per period for the harmonics asked")
    if start is None:
        start = time[-1] - length
    elif start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window from {start:.4g} s for {length:.3g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    distortion = sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1))
    return 10 * math.log10(max(distortion, 1e-300) / fundamental ** 2)


def group_delay_s(freq, response):
    """Group delay -d(phase)/d(omega) of a complex response, in seconds, at each frequency.

    The phase is unwrapped, so the grid must be fine enough that the phase moves less
    than 90 degrees between neighbours. A larger step means a garbled or too coarse
    sweep, and is an error rather than a guess.
    """
    freq = _increasing(freq, "frequency")
    response = np.asarray(response)
    if response.shape != freq.shape or not np.iscomplexobj(response):
        raise MeasureError("the response must be complex and match the frequencies")
    if len(freq) < 3:
        raise MeasureError("group delay needs at least three points")
    if not np.all(np.isfinite(response)) or np.any(np.abs(response) == 0):
        raise MeasureError("the response must be finite and nonzero")
    steps = np.angle(response[1:] / response[:-1])
    if np.max(np.abs(steps)) >= np.pi / 2:
        raise MeasureError(f"the phase jumps {np.degrees(np.max(np.abs(steps))):.0f} degrees between points, too far to unwrap")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq, edge_order=2)


def group_delay_variation_s(freq, response, f_high):
    """Peak-to-peak group delay from the lowest frequency up to f_high, in seconds."""
    delay = group_delay_s(freq, response)
    freq = np.asarray(freq, dtype=float)
    if not freq[0] < f_high <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"the sweep covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not up to {f_high:.3g} Hz")
    inside = freq < f_high
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points below {f_high:.3g} Hz")
    band = np.append(delay[inside], np.interp(f_high, freq, delay))
    return float(np.max(band) - np.min(band))


def integrated_noise(freq, density, f_low, f_high):
    """RMS noise from f_low to f_high of a spectral density in V/sqrt(Hz), by the trapezoid rule."""
    freq = _increasing(freq, "frequency")
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("density must be finite, non-negative and match the frequencies")
    if not 0 < f_low < f_high:
        raise MeasureError("the band must have 0 < f_low < f_high")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"the spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not the band {f_low:.3g} to {f_high:.3g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    power = density ** 2
    edges = np.interp([f_low, f_high], freq, power)
    band_freq = np.concatenate([[f_low], freq[inside], [f_high]])
    band_power = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    return math.sqrt(float(trapezoid(band_power, band_freq)))


def _window(time, start, stop):
    """The record's points strictly inside start to stop; fails on an empty interval or one the record does not cover."""
    if not start < stop:
        raise MeasureError(f"the interval {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    return (time > start) & (time < stop)


def average(time, signal, start, stop):
    """Time-weighted mean of a signal from start to stop, for records with a variable step."""
    time = _increasing(time, "time")
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("the signal must be finite and match the times")
    inside = _window(time, start, stop)
    span = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(trapezoid(values, span) / (stop - start))


def minimum(time, values, start, stop):
    """Smallest value of any column of `values` (points by columns) from start to stop.

    The window's ends are interpolated, so a record with a variable step gives the same
    minimum as a finer one where the minimum lies at an end.
    """
    time = _increasing(time, "time")
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if values.ndim != 2 or values.shape[0] != len(time) or values.shape[1] == 0:
        raise MeasureError("the values must have one row per time point")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the values must be finite")
    inside = _window(time, start, stop)
    ends = [np.interp(edge, time, column) for edge in (start, stop) for column in values.T]
    return float(min(np.min(values[inside]) if np.any(inside) else math.inf, *ends))


def transconductance(current, drive, output):
    """Each cell's gm from its output current i = gm v_in - y v_out under two excitations.

    The arguments hold complex phasors, one row per excitation and one column per cell.
    Two excitations that load a cell's output differently separate its gm from its output
    admittance y. A cell whose input is its own output (v_in = -v_out, the terminating
    cell) only shows gm + y, so the mean y of the other cells is taken off it. The real
    part of gm is returned.
    """
    arrays = [np.asarray(array) for array in (current, drive, output)]
    if any(array.ndim != 2 or array.shape[0] != 2 or array.shape != arrays[0].shape for array in arrays):
        raise MeasureError("current, drive and output need two rows and one column a cell")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("current, drive and output must be finite")
    current, drive, output = (array.astype(complex) for array in arrays)
    scale = np.abs(drive) + np.abs(output)
    if np.any(scale == 0):
        raise MeasureError("a cell sees neither an input nor an output voltage")
    looped = np.all(np.abs(drive + output) <= 1e-9 * scale, axis=0)
    determinant = drive[0] * output[1] - drive[1] * output[0]
    spread = np.abs(drive[0] * output[1]) + np.abs(drive[1] * output[0])
    if np.any(~looped & (np.abs(determinant) <= 1e-6 * spread)):
        raise MeasureError("the two excitations do not separate gm from the output admittance of every cell")
    gm = np.empty(current.shape[1])
    admittance = []
    for cell in np.nonzero(~looped)[0]:
        matrix = np.array([[drive[0, cell], -output[0, cell]], [drive[1, cell], -output[1, cell]]])
        solved = np.linalg.solve(matrix, current[:, cell])
        gm[cell] = solved[0].real
        admittance.append(solved[1].real)
    if np.any(looped):
        if not admittance:
            raise MeasureError("every cell drives its own input, so no output admittance is known")
        for cell in np.nonzero(looped)[0]:
            gm[cell] = (current[0, cell] / drive[0, cell]).real - np.mean(admittance)
    return gm


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("worst needs finite values")
    return max(values, key=abs)

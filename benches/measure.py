"""Measurements on simulated responses and waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """Raised when a record can't give the figure asked for."""


def read_columns(path, columns):
    """Read a whitespace table of numbers with the given column count (ngspice wrdata)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    return table


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 3:
        raise MeasureError("frequency and response must be equal 1-D arrays of three points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(response)):
        raise MeasureError("response holds nan or inf")
    return frequency, response


def f3db(frequency, response):
    """First frequency where |H| falls 3.01 dB below its value at the lowest frequency.

    The crossing is interpolated linearly in dB against log frequency.
    """
    frequency, response = _check_sweep(frequency, response)
    gain = 20 * np.log10(np.abs(response))
    target = gain[0] - 10 * math.log10(2)
    below = np.nonzero(gain < target)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB")
    k = below[0]
    if k == 0:
        raise MeasureError("the response starts below its own reference")
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    log_f = math.log10(frequency[k - 1]) + fraction * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    return 10 ** log_f


def group_delay(frequency, response):
    """Group delay -d(phase)/d(omega) at each point of the sweep."""
    frequency, response = _check_sweep(frequency, response)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


def group_delay_deviation_pct(frequency, response, f_max):
    """Largest deviation of the group delay up to f_max from its value at the lowest frequency, in percent."""
    frequency, response = _check_sweep(frequency, response)
    if f_max > frequency[-1] or f_max <= frequency[0]:
        raise MeasureError(f"{f_max:g} Hz lies outside the sweep")
    delay = group_delay(frequency, response)
    if delay[0] <= 0:
        raise MeasureError("the delay at the lowest frequency is not positive")
    band = frequency <= f_max
    return float(np.max(np.abs(delay[band] - delay[0])) / delay[0] * 100)


def tone_amplitudes(time, value, frequencies, window):
    """Amplitudes of the given tones over the last `window` seconds of a waveform.

    The waveform is resampled uniformly and projected on each tone, so the window
    must hold a whole number of periods of every tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16:
        raise MeasureError("time and value must be equal 1-D arrays of 16 points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds nan or inf")
    start = time[-1] - window
    if start < time[0] - 1e-15:
        raise MeasureError(f"the waveform is shorter than the {window:g} s window")
    for frequency in frequencies:
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise MeasureError(f"the window holds {periods:g} periods of {frequency:g} Hz, not a whole number")
    samples = 4096
    grid = start + window * np.arange(samples) / samples
    wave = np.interp(grid, time, value)
    wave = wave - wave.mean()
    amplitudes = []
    for frequency in frequencies:
        turn = np.exp(-2j * np.pi * frequency * (grid - start))
        amplitudes.append(float(2 * abs(np.mean(wave * turn))))
    return amplitudes


def hd3_dbc(time, value, fundamental, window):
    """Third harmonic against the fundamental, in dBc."""
    first, third = tone_amplitudes(time, value, [fundamental, 3 * fundamental], window)
    if first <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-30) / first)


def im3_dbc(time, value, low, high, window):
    """Larger third-order intermodulation product against the smaller tone, in dBc."""
    tone_low, tone_high, product_low, product_high = tone_amplitudes(
        time, value, [low, high, 2 * low - high, 2 * high - low], window)
    tone = min(tone_low, tone_high)
    if tone <= 0:
        raise MeasureError("a tone is missing")
    return 20 * math.log10(max(product_low, product_high, 1e-30) / tone)


def read_values(path, names):
    """Read "name = number" lines, as ngspice's print writes them, and return the named values."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split("=")
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: not a name = number line: {line.strip()}")
            try:
                values[words[0].strip().lower()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    picked = {name: values[name] for name in names}
    if not all(math.isfinite(value) for value in picked.values()):
        raise MeasureError(f"{path}: holds nan or inf")
    return picked


def crossing(time, value, level, rising=True, after=None, count=1):
    """Time of the count-th crossing of level in one direction, interpolated, after an optional start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time and value must be equal 1-D arrays with time rising")
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} {'rising' if rising else 'falling'} crossings of {level:g}, need {count}")
    k = edges[count - 1]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))

"""Waveforms of the transient benches"""

import math
from pathlib import Path

import numpy


class WaveformError(RuntimeError):
    """A waveform that a bench cannot read or measure."""


def read_wrdata(path, count):
    """Time and count vectors from an ngspice wrdata file, which writes a time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"the run wrote no {path.name}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 4:
        raise WaveformError(f"{path} holds {data.shape} values, not time and {count} vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is no number")
    time = data[:, 0]
    if not numpy.all(numpy.diff(time) > 0):
        raise WaveformError(f"{path}: time does not rise at every point")
    for column in range(2, 2 * count, 2):
        if not numpy.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: the vectors were written on different time points")
    return time, [data[:, column] for column in range(1, 2 * count, 2)]


def resample(time, values, grid):
    """values at the time points of grid, by cubic Lagrange interpolation between the four nearest points.

    ngspice's own linearize interpolates linearly between its uneven steps,
    which leaves an error of about (omega h)^2 / 8 of a carrier's amplitude
    (-46 dB at 32 steps a period) and buries an intermodulation product far
    below the carrier. The cubic's error is at most about (omega h)^4 / 40.
    """
    time, values, grid = (numpy.asarray(array, dtype=float) for array in (time, values, grid))
    if time.size < 4 or time.size != values.size:
        raise WaveformError(f"{time.size} time points and {values.size} values cannot be interpolated")
    if grid.size == 0 or grid[0] < time[0] or grid[-1] > time[-1]:
        raise WaveformError(f"the grid {grid[:1]} to {grid[-1:]} s leaves the run's {time[0]} to {time[-1]} s")
    left = numpy.clip(numpy.searchsorted(time, grid, side="right") - 1, 1, time.size - 3)
    nodes = numpy.stack([left - 1, left, left + 1, left + 2])
    result = numpy.zeros_like(grid)
    for index in range(4):
        term = values[nodes[index]].copy()
        for other in range(4):
            if other != index:
                term *= (grid - time[nodes[other]]) / (time[nodes[index]] - time[nodes[other]])
        result += term
    return result


def tone_amplitudes(samples, bins):
    """Amplitude of each tone at an FFT bin, through a Hann window over the whole record.

    The record must hold a whole number of periods of every tone. A tone on a
    bin then leaks only into its two neighbours, so products two bins away
    stay clean.
    """
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 8 or not numpy.all(numpy.isfinite(samples)):
        raise WaveformError(f"a record of {samples.size} samples holds no tones")
    if any(not 2 <= number < samples.size // 2 - 1 for number in bins):
        raise WaveformError(f"bins {list(bins)} lie outside a record of {samples.size} samples")
    window = 0.5 - 0.5 * numpy.cos(2 * math.pi * numpy.arange(samples.size) / samples.size)
    spectrum = numpy.fft.rfft(samples * window)
    return [2 * abs(spectrum[number]) / window.sum() for number in bins]


def envelope(samples, per_period):
    """Amplitude of the carrier over each period of samples, one value a sample step, centred on its period.

    The samples are on an even grid with per_period steps a carrier period. A
    one-period DFT rejects the carrier's harmonics and any level that holds
    over the period. Returns the amplitudes and the offset of each from the
    first sample, in steps.
    """
    samples = numpy.asarray(samples, dtype=float)
    if per_period < 4 or samples.size < per_period:
        raise WaveformError(f"{samples.size} samples hold no period of {per_period} steps")
    rotor = numpy.exp(-2j * math.pi * numpy.arange(per_period) / per_period)
    amplitudes = 2 * numpy.abs(numpy.convolve(samples, rotor[::-1], mode="valid")) / per_period
    return amplitudes, (per_period - 1) / 2


def settled_from(time, values, level):
    """Time from which values stay at or above level to the end, interpolated; None if the last is below."""
    values = numpy.asarray(values, dtype=float)
    if values[-1] < level:
        return None
    below = numpy.nonzero(values < level)[0]
    if below.size == 0:
        return float(time[0])
    index = below[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))

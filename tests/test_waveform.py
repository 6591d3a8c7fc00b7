"""Waveforms of the transient benches: reading, resampling, tones and envelopes"""

import math

import numpy
import pytest

from ditlay.measure import waveform

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, per_period=32, seed=1):
    """Time points as a simulator takes them: steps of up to T/per_period, some cut short."""
    generator = numpy.random.default_rng(seed)
    steps = PERIOD / per_period * generator.uniform(0.2, 1.0, int(2 * stop / PERIOD * per_period))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def write(path, time, *vectors):
    """A file as ngspice's wrdata writes it: a time column before each vector."""
    numpy.savetxt(path, numpy.column_stack([column for vector in vectors for column in (time, vector)]))
    return path


# Reading


def test_wrdata_file_gives_time_and_each_vector(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    path = write(tmp_path / "run.txt", time, time * 2, time * 3)
    read_time, (first, second) = waveform.read_wrdata(path, 2)
    print(f"\nread {read_time.size} points of two vectors", flush=True)
    assert numpy.allclose(first, time * 2) and numpy.allclose(second, time * 3)


@pytest.mark.parametrize("case", ["missing", "garbled", "one_vector", "time_falls", "times_differ", "nan"])
def test_wrdata_file_that_cannot_be_read_is_an_error(tmp_path, case):
    print(f"\nwrdata file: {case}", flush=True)
    time = numpy.linspace(0, 1e-9, 11)
    path = tmp_path / "run.txt"
    if case == "garbled":
        path.write_text("0 1 0 2\n1e-10 x 1e-10 3\n")
    elif case == "one_vector":
        write(path, time, time)
    elif case == "time_falls":
        write(path, time[::-1], time, time)
    elif case == "times_differ":
        numpy.savetxt(path, numpy.column_stack([time, time, time * 1.01, time]))
    elif case == "nan":
        values = time.copy()
        values[4] = numpy.nan
        write(path, time, values, time)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, 2)


# Resampling


def test_cubic_resampling_of_uneven_steps_is_far_closer_than_linear():
    time = uneven_time(20e-9)
    values = numpy.sin(2 * math.pi * FREQUENCY * time)
    grid = numpy.linspace(2e-9, 18e-9, 4001)
    exact = numpy.sin(2 * math.pi * FREQUENCY * grid)
    cubic = numpy.max(abs(waveform.resample(time, values, grid) - exact))
    linear = numpy.max(abs(numpy.interp(grid, time, values) - exact))
    print(f"\nlargest error of a unit sine at up to T/32: cubic {cubic:.3g}, linear {linear:.3g}", flush=True)

    # Hand bounds: (omega h)^4 / 40 and (omega h)^2 / 8 at h = T/32
    omega_h = 2 * math.pi / 32
    assert cubic <= omega_h ** 4 / 40
    assert linear > 100 * cubic


@pytest.mark.parametrize("case", ["short", "outside", "sizes"])
def test_resampling_that_cannot_be_done_is_an_error(case):
    print(f"\nresampling: {case}", flush=True)
    time = numpy.linspace(0, 1e-9, 11)
    values = numpy.zeros_like(time)
    grid = numpy.linspace(0.1e-9, 0.9e-9, 5)
    if case == "short":
        time, values = time[:3], values[:3]
    elif case == "outside":
        grid = numpy.linspace(0.5e-9, 1.5e-9, 5)
    elif case == "sizes":
        values = values[:-1]
    with pytest.raises(waveform.WaveformError):
        waveform.resample(time, values, grid)


# Tones


def test_products_90_db_under_two_tones_are_read_through_uneven_steps():
    record = 80e-9
    count = 6400
    first, second = 2.4375e9, 2.4625e9
    lower, upper = 2 * first - second, 2 * second - first
    time = uneven_time(record + 1e-9, seed=2)
    amplitudes = (0.5, 0.5, 0.5 * 10 ** (-90 / 20), 0.5 * 10 ** (-88 / 20))

    def signal(at):
        return sum(amplitude * numpy.sin(2 * math.pi * frequency * at + phase)
                   for amplitude, frequency, phase in zip(amplitudes, (first, second, lower, upper), (0, 1, 2, 3)))

    grid = 0.5e-9 + record / count * numpy.arange(count)
    bins = [int(round(frequency * record)) for frequency in (first, second, lower, upper)]
    found = waveform.tone_amplitudes(waveform.resample(time, signal(time), grid), bins)
    errors = [20 * math.log10(measured / asked) for measured, asked in zip(found, amplitudes)]
    print(f"\nbins {bins}: errors {[round(error, 4) for error in errors]} dB", flush=True)
    assert all(abs(error) < 0.1 for error in errors)


@pytest.mark.parametrize("case", ["short", "bin_outside", "nan"])
def test_tones_that_cannot_be_read_are_an_error(case):
    print(f"\ntones: {case}", flush=True)
    samples = numpy.sin(numpy.arange(64))
    bins = [5, 7]
    if case == "short":
        samples = samples[:4]
    elif case == "bin_outside":
        bins = [5, 40]
    elif case == "nan":
        samples[3] = numpy.nan
    with pytest.raises(waveform.WaveformError):
        waveform.tone_amplitudes(samples, bins)


# Envelope


def test_envelope_rejects_level_and_harmonics_and_follows_a_step():
    steps = numpy.arange(32 * 40)
    phase = 2 * math.pi * steps / 32
    amplitude = numpy.where(steps < 32 * 20, 0.2, 0.5)
    samples = 0.7 + amplitude * numpy.sin(phase) + 0.1 * numpy.sin(2 * phase + 1) + 0.05 * numpy.cos(3 * phase)
    found, offset = waveform.envelope(samples, 32)
    print(f"\nenvelope {found[100]:.6f} before and {found[-100]:.6f} after the step, offset {offset}", flush=True)
    assert found[100] == pytest.approx(0.2, abs=1e-12)
    assert found[-100] == pytest.approx(0.5, abs=1e-12)
    assert offset == 15.5


def test_envelope_of_fewer_samples_than_a_period_is_an_error():
    print("\nenvelope of 20 samples at 32 a period", flush=True)
    with pytest.raises(waveform.WaveformError):
        waveform.envelope(numpy.zeros(20), 32)


# Settling


def test_settling_takes_the_last_rise_through_the_level():
    time = numpy.arange(10.0)
    values = numpy.array([0, 0.5, 0.95, 0.8, 0.85, 0.99, 1.0, 1.0, 1.0, 1.0])
    found = waveform.settled_from(time, values, 0.9)
    print(f"\nfirst rise at 1.9, a dip, then stays from {found}", flush=True)
    assert found == pytest.approx(4 + 0.05 / 0.14)


def test_settling_that_ends_below_the_level_is_none():
    print("\nvalues that end below the level", flush=True)
    assert waveform.settled_from(numpy.arange(4.0), numpy.array([0, 1.0, 1.0, 0.8]), 0.9) is None


def test_settling_above_the_level_throughout_is_the_first_time():
    print("\nvalues above the level throughout", flush=True)
    assert waveform.settled_from(numpy.arange(3.0) + 5, numpy.ones(3), 0.9) == 5.0

"""Measurements on the channel's simulated waveforms."""

import math
import re

import numpy as np

NOMINAL_GAIN_V_PER_F = 10e-3 / 1e-15
BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


# ngspice wrdata files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name}; have {', '.join(data)}")


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every 'name = number' line of a run log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


# held samples

def valid_windows(time, valid, threshold):
    """Start and end times of the intervals where VALID is above threshold."""
    high = valid > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    windows = []
    start = time[0] if high[0] else None
    for index in edges:
        if high[index + 1]:
            start = time[index + 1]
        elif start is not None:
            windows.append((start, time[index]))
            start = None
    if start is not None:
        windows.append((start, time[-1]))
    return windows


def held_readings(time, signal, valid, threshold, min_window=100e-9):
    """Mean of signal over the middle half of each VALID window."""
    readings = []
    for start, end in valid_windows(time, valid, threshold):
        if end - start < min_window:
            continue
        lo = start + 0.25 * (end - start)
        hi = end - 0.25 * (end - start)
        inside = (time >= lo) & (time <= hi)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"window {start:.3e}..{end:.3e} s has too few points")
        readings.append((start, time_average(time[inside], signal[inside])))
    return readings


def time_average(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("empty averaging window")
    return float(np.trapezoid(values, time) / span)


# staircase

def fit_line(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a line needs two or more matched points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def staircase(delta_ff, readings_v):
    """Gain, error at the nominal gain and residual from the fitted line."""
    delta = np.asarray(delta_ff, dtype=float)
    reading = np.asarray(readings_v, dtype=float)
    if len(delta) != len(reading):
        raise MeasureError(f"{len(reading)} readings for {len(delta)} steps")
    slope, intercept = fit_line(delta, reading)
    if slope <= 0:
        raise MeasureError(f"gain has the wrong sign ({slope * 1e3:.3g} mV/fF)")
    nominal = NOMINAL_GAIN_V_PER_F * 1e-15
    read_error = np.max(np.abs(reading / nominal - delta))
    fit_error = np.max(np.abs(reading - (slope * delta + intercept)) / slope)
    return {
        "gain_mv_per_ff": slope * 1e3,
        "offset_ff": intercept / slope,
        "read_error_ff": float(read_error),
        "fit_error_ff": float(fit_error),
    }


def average_power(time, current, supply, start, end):
    """Supply power averaged over [start, end]; current into the circuit is positive."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("power window holds too few points")
    return supply * time_average(time[inside], current[inside])


# wake-up

def settle_time(sample_times, values, origin, tolerance=0.01):
    """Time from origin to the first sample after which every sample is within
    tolerance of the last one."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("settling needs at least two samples")
    final = values[-1]
    if final == 0:
        raise MeasureError("final sample is zero, so a relative band is undefined")
    inside = np.abs(values - final) <= tolerance * abs(final)
    first = len(values) - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    if first == len(values) - 1:
        raise MeasureError("not settled before the last sample")
    return sample_times[first] - origin


# supply rejection

def sine_line_fit(time, signal, frequency):
    """Amplitude of a sine at frequency, fitted together with an offset and a ramp."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 8:
        raise MeasureError("too few points for a sine fit")
    periods = (time[-1] - time[0]) * frequency
    if periods < 2:
        raise MeasureError(f"fit spans {periods:.2f} periods, at least 2 are needed")
    phase = 2 * math.pi * frequency * time
    centred = time - time.mean()
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), centred])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    return {"amplitude": amplitude, "offset": coefficients[2], "slope": coefficients[3]}


def rejection_db(ripple_amplitude, output_amplitude):
    if ripple_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(ripple_amplitude / output_amplitude)


# loop gain

def phase_margin(frequency, gain_real, gain_imag):
    """Phase margin in degrees of a loop gain T(f) with negative feedback, at its
    first unity crossing going down."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(gain_real) + 1j * np.asarray(gain_imag)
    magnitude = np.abs(loop)
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if loop[0].real <= 0:
        raise MeasureError("loop gain is negative at the lowest frequency, so the loop has positive feedback")
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls below unity")
    index = crossings[0]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    phase = np.unwrap(np.angle(loop))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    crossing_frequency = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    return 180 + math.degrees(crossing_phase), float(crossing_frequency)


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a minimum row, else the highest."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to choose from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a figure is not a number")
    return min(values) if lowest else max(values)


# noise

def density_arrays(frequency, density):
    """A noise density as arrays, refused unless its frequencies rise and it is never negative."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return frequency, density


def integrate_density(frequency, density):
    """rms value of a one-sided amplitude density (unit/sqrt(Hz))."""
    frequency, density = density_arrays(frequency, density)
    return math.sqrt(np.trapezoid(density ** 2, frequency))


def integrate_weighted(frequency, density, delay):
    """rms value of a one-sided amplitude density under the weight 1 - cos(2 pi f delay).

    The power density is taken as linear in f between points and the weight is
    integrated exactly over each interval, because the points are far sparser than
    the weight's ripple at high frequency."""
    frequency, density = density_arrays(frequency, density)
    if not delay > 0:
        raise MeasureError("the delay must be positive")
    power = density ** 2
    k = 2 * math.pi * delay
    lo, hi = frequency[:-1], frequency[1:]
    slope = (power[1:] - power[:-1]) / (hi - lo)
    start = power[:-1] - slope * lo

    def primitive(f):
        return (start * f + slope * f * f / 2
                - (start + slope * f) * np.sin(k * f) / k - slope * np.cos(k * f) / k ** 2)

    total = float(np.sum(primitive(hi) - primitive(lo)))
    if total < 0:
        raise MeasureError("weighted noise power is negative")
    return math.sqrt(total)


def ktc_charge(temperature_c, capacitance):
    """rms charge that a switch leaves on a capacitance when it opens."""
    if capacitance <= 0:
        raise MeasureError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) * capacitance)


def charge_gain(real, imag):
    """Gain in V/F from the held output's AC response to 1 fF of cells under the 0.6 V
    step (V per fF). The held output falls as charge enters XP, so the response must
    lie near -180 degrees."""
    if not (math.isfinite(real) and math.isfinite(imag)):
        raise MeasureError("the charge gain is not a number")
    if real >= 0:
        raise MeasureError(f"the charge gain has the wrong sign ({real:.3g} V per fF)")
    if abs(imag) > 0.05 * abs(real):
        raise MeasureError(f"the charge gain is {math.degrees(math.atan2(imag, -real)):.1f} deg "
                           "out of phase, so it is not read in its flat band")
    return -real * 1e15

import math

import numpy as np
import pytest

from chemcap import measure
from chemcap.measure import MeasureError


def write(path, text):
    path.write_text(text)
    return str(path)


# wrdata

def test_read_wrdata(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "a.dat", "time v(out)\n0 1\n1e-9 2.5\n2e-9 3\n"))
    assert list(data) == ["time", "v(out)"]
    assert data["v(out)"][1] == 2.5


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(str(tmp_path / "none.dat"))


def test_read_wrdata_garbled(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(write(tmp_path / "a.dat", "time v\n0 1\n1 x\n2 3\n"))
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(write(tmp_path / "b.dat", "time v\n0 1\n1\n2 3\n"))
    with pytest.raises(MeasureError, match="non-finite"):
        measure.read_wrdata(write(tmp_path / "c.dat", "time v\n0 1\n1 nan\n2 3\n"))


def test_read_figures(tmp_path):
    path = write(tmp_path / "run.log", "pm_phi1_deg = 71.5\nnoise\nx = abc\ngain = -2e-3\n")
    assert measure.read_figures(path) == {"pm_phi1_deg": 71.5, "gain": -2e-3}


# held samples

def test_held_readings_take_each_valid_window():
    time = np.linspace(0, 10e-6, 10001)
    valid = ((time % 5e-6) > 1e-6) & ((time % 5e-6) < 4e-6)
    signal = np.where(time < 5e-6, 0.25, -0.125) + np.where(valid, 0, 9.0)
    readings = measure.held_readings(time, signal, valid * 1.2, 0.6)
    assert [round(value, 6) for _, value in readings] == [0.25, -0.125]
    assert readings[0][0] == pytest.approx(1e-6, abs=2e-9)


def test_held_readings_skip_glitches():
    time = np.linspace(0, 1e-6, 1001)
    valid = (time > 0.5e-6) & (time < 0.52e-6)
    assert measure.held_readings(time, time, valid * 1.0, 0.5) == []


# staircase

STEPS = [-25, -12.5, 0, 12.5, 25, -25]


def test_staircase_known_gain_and_offset():
    readings = [9.5e-3 * step + 4e-3 for step in STEPS]
    result = measure.staircase(STEPS, readings)
    assert result["gain_mv_per_ff"] == pytest.approx(9.5)
    assert result["offset_ff"] == pytest.approx(4 / 9.5)
    # at 10 mV/fF the worst reading is the -25 fF step: -23.35 fF, 1.65 fF off
    assert result["read_error_ff"] == pytest.approx(1.65)
    assert result["fit_error_ff"] == pytest.approx(0, abs=1e-9)


def test_staircase_residual_in_ff():
    readings = [10e-3 * step for step in STEPS]
    readings[2] += 2e-3
    result = measure.staircase(STEPS, readings)
    assert result["fit_error_ff"] == pytest.approx(0.2 - 0.2 / 6, rel=0.05)
    assert result["read_error_ff"] == pytest.approx(0.2)


def test_staircase_swapped_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.staircase(STEPS, [-10e-3 * step for step in STEPS])


def test_staircase_missing_reading_fails():
    with pytest.raises(MeasureError, match="readings"):
        measure.staircase(STEPS, [10e-3 * step for step in STEPS[:-1]])


def test_average_power():
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, 100e-6, 200e-6)
    assert measure.average_power(time, current, 1.2, 0.6e-6, 1e-6) == pytest.approx(240e-6, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure.average_power(time, current, 1.2, 2e-6, 3e-6)


# wake-up

def test_settle_time():
    times = [5e-6, 15e-6, 25e-6, 35e-6]
    assert measure.settle_time(times, [0.20, 0.249, 0.2502, 0.25], 1e-6) == pytest.approx(14e-6, rel=1e-6, abs=0)
    assert measure.settle_time(times, [0.2499, 0.249, 0.2502, 0.25], 1e-6) == pytest.approx(4e-6, rel=1e-6, abs=0)
    # a late excursion restarts the count
    assert measure.settle_time(times, [0.25, 0.20, 0.2502, 0.25], 1e-6) == pytest.approx(24e-6, rel=1e-6, abs=0)


def test_settle_time_negative_output():
    assert measure.settle_time([1, 2, 3], [-0.2, -0.25, -0.25], 0) == 2


def test_settle_time_unsettled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time([1, 2, 3], [0.25, 0.25, 0.30], 0)
    with pytest.raises(MeasureError):
        measure.settle_time([1], [0.25], 0)


# supply rejection

@pytest.mark.parametrize("sign", [1, -1])
def test_sine_line_fit_ignores_ramp(sign):
    time = np.linspace(0, 5e-6, 2001)
    signal = sign * 50e-6 * np.sin(2 * math.pi * 1e6 * time + 0.3) + sign * 2e3 * time + 0.6
    fit = measure.sine_line_fit(time, signal, 1e6)
    assert fit["amplitude"] == pytest.approx(50e-6, rel=1e-3, abs=0)
    assert fit["slope"] == pytest.approx(sign * 2e3, rel=1e-3)


def test_sine_line_fit_short_record_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="periods"):
        measure.sine_line_fit(time, np.sin(time), 1e6)


def test_rejection_db():
    assert measure.rejection_db(10e-3, 10e-6) == pytest.approx(60)
    assert measure.rejection_db(10e-3, 20e-6) == pytest.approx(60 - 6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.rejection_db(10e-3, 0)


# loop gain

def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_poles():
    frequency = np.logspace(0, 10, 2001)
    loop = two_pole_loop(frequency, 1000, 1e4, 1e7)
    margin, crossing = measure.phase_margin(frequency, loop.real, loop.imag)
    # unity near 7.86 MHz, where the second pole costs 38.2 deg
    assert crossing == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - 38.2, abs=0.5)


def test_phase_margin_of_a_swapped_loop_fails():
    frequency = np.logspace(0, 10, 2001)
    loop = -two_pole_loop(frequency, 1000, 1e4, 1e7)
    with pytest.raises(MeasureError, match="positive feedback"):
        measure.phase_margin(frequency, loop.real, loop.imag)
    loop = -loop
    with pytest.raises(MeasureError, match="below unity"):
        measure.phase_margin(frequency, 1e-4 * loop.real, 1e-4 * loop.imag)


def test_worst_in_both_orders():
    assert measure.worst([62.0, 48.0]) == 48.0
    assert measure.worst([48.0, 62.0]) == 48.0
    assert measure.worst([1.2, 1.9], lowest=False) == 1.9
    assert measure.worst([1.9, 1.2], lowest=False) == 1.9
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# noise

def test_integrate_density_white():
    frequency = np.linspace(0, 1e6, 1001)
    assert measure.integrate_density(frequency, np.full(1001, 10e-9)) == pytest.approx(10e-6, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure.integrate_density(frequency[::-1], np.full(1001, 10e-9))


def test_ktc_charge_of_electrode():
    # 275 fF at 85 C: 36.8 aC, or 0.061 fF at 0.6 V
    assert measure.ktc_charge(85, 275e-15) / 0.6 == pytest.approx(0.0614e-15, rel=0.01, abs=0)


def band(centre, width, level, points=4001):
    """A log grid from 10 Hz to 10 GHz with a flat density only inside one band."""
    frequency = np.unique(np.concatenate([np.logspace(1, 10, points),
                                          np.linspace(centre - width, centre + width, 201)]))
    density = np.where(np.abs(frequency - centre) <= width / 2, level, 0.0)
    return frequency, density


def test_weighted_white_noise_keeps_its_power():
    frequency = np.logspace(5, 9, 801)
    value = measure.integrate_weighted(frequency, np.full_like(frequency, 1e-9), 1.75e-6)
    assert value == pytest.approx(1e-9 * math.sqrt(1e9 - 1e5), rel=1e-3, abs=0)


@pytest.mark.parametrize("cycles, weight", [(0.5, 2.0), (1.0, 0.0), (0.02, 1 - math.cos(0.04 * math.pi))])
def test_weighted_narrow_band(cycles, weight):
    delay = 1.75e-6
    centre = cycles / delay
    frequency, density = band(centre, 1e3, 1e-6)
    value = measure.integrate_weighted(frequency, density, delay)
    assert value ** 2 == pytest.approx(weight * 1e-12 * 1e3, rel=0.02, abs=1e-13)


def test_weighted_bad_input_fails():
    with pytest.raises(MeasureError, match="rise"):
        measure.integrate_weighted([1e3, 1e2, 1e4], [1, 1, 1], 1e-6)
    with pytest.raises(MeasureError, match="negative"):
        measure.integrate_weighted([1e2, 1e3], [1, -1], 1e-6)
    with pytest.raises(MeasureError, match="delay"):
        measure.integrate_weighted([1e2, 1e3], [1, 1], 0)


def test_charge_gain():
    assert measure.charge_gain(-9.2e-3, 1e-4) == pytest.approx(9.2e12)


@pytest.mark.parametrize("real, imag, message", [(9.2e-3, 0, "sign"), (-9.2e-3, 2e-3, "phase"),
                                                 (float("nan"), 0, "number")])
def test_charge_gain_rejects(real, imag, message):
    with pytest.raises(MeasureError, match=message):
        measure.charge_gain(real, imag)

import math

import numpy as np
import pytest

from chemcap import post
from chemcap.measure import MeasureError

PERIOD = 10e-6
VDDD = 1.2


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def conversions(values, first_sample=4.6e-6, points_per_period=2000, extra=2e-6):
    """Held output, VALID and TRK of back-to-back conversions sampled at
    first_sample + k * PERIOD."""
    end = first_sample + (len(values) - 1) * PERIOD + extra
    time = np.linspace(0, end, int(end / PERIOD * points_per_period))
    vout = np.zeros_like(time)
    valid = np.zeros_like(time)
    trk = np.zeros_like(time)
    for k, value in enumerate(values):
        sample = first_sample + k * PERIOD
        held = (time >= sample) & (time < sample + PERIOD - 1.25e-6)
        vout[held] = value
        valid[(time >= sample + 0.5e-6) & (time < sample + PERIOD - 1.5e-6)] = VDDD
        trk[(time >= sample - 1.25e-6) & (time < sample)] = VDDD
    return time, vout, valid, trk


def test_steps_reads_staircase(tmp_path):
    readings = [9.6e-3 * step + 1e-3 for step in post.STEPS_FF]
    time, vout, valid, trk = conversions(readings)
    current = np.full_like(time, 120e-6)
    write_columns(tmp_path / "steps.dat", {"time": time, "vout": vout, "valid": valid, "trk": trk,
                                           "vdda": np.full_like(time, 1.2),
                                           "vddd": np.full_like(time, VDDD), "ivdda": current})
    figures = post.steps(str(tmp_path))
    assert figures["gain_mv_per_ff"] == pytest.approx(9.6, rel=1e-3)
    assert figures["fit_error_ff"] == pytest.approx(0, abs=1e-3)
    assert figures["read_error_ff"] == pytest.approx(1.1, rel=1e-2)
    assert figures["p_active_uw"] == pytest.approx(144, rel=1e-3)


def test_steps_missing_conversion_fails(tmp_path):
    time, vout, valid, trk = conversions([0.1, 0.2, 0.3])
    ones = np.ones_like(time)
    write_columns(tmp_path / "steps.dat", {"time": time, "vout": vout, "valid": valid, "trk": trk,
                                           "vdda": ones, "vddd": ones * VDDD, "ivdda": ones})
    with pytest.raises(MeasureError, match="held readings"):
        post.steps(str(tmp_path))


def test_steps_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.steps(str(tmp_path))


def wake_columns(values, release=21e-6, leak=60e-9):
    time, vout, valid, trk = conversions(values, first_sample=release + 4.4e-6)
    # PD starts high, as after power-on, and is released once before the test
    pd = np.where(((time > 6e-6) & (time < release)) | (time < 0.2e-6), VDDD, 0.0)
    current = np.where(pd > 0, leak, 130e-6)
    # a discharge tail early in power-down is not part of the leakage
    current[(time > 6e-6) & (time < 8e-6)] = 5e-6
    return {"time": time, "vout": vout, "valid": valid, "trk": trk, "pd": pd,
            "vddd": np.full_like(time, VDDD), "ivdda": current}


def test_wake_first_sample_settled(tmp_path):
    write_columns(tmp_path / "wake.dat", wake_columns([0.2480, 0.2490, 0.2495]))
    figures = post.wake(str(tmp_path))
    assert figures["wake_us"] == pytest.approx(4.4, abs=0.01)
    assert figures["i_pd_na"] == pytest.approx(60, rel=0.01)


def test_wake_late_settling(tmp_path):
    write_columns(tmp_path / "wake.dat", wake_columns([0.19, 0.2490, 0.2495]))
    assert post.wake(str(tmp_path))["wake_us"] == pytest.approx(14.4, abs=0.01)


def test_wake_without_power_down_fails(tmp_path):
    columns = wake_columns([0.25, 0.25, 0.25])
    columns["pd"] = np.zeros_like(columns["time"])
    write_columns(tmp_path / "wake.dat", columns)
    with pytest.raises(MeasureError, match="raise PD once"):
        post.wake(str(tmp_path))


def write_offset(folder, values):
    time, vout, valid, trk = conversions(values)
    write_columns(folder / "offset.dat", {"time": time, "vout": vout, "valid": valid, "trk": trk,
                                          "vddd": np.full_like(time, VDDD)})


@pytest.mark.parametrize("second", [-12e-3, 12e-3])
@pytest.mark.parametrize("gain", [8.0e-3, 11.0e-3])
def test_offset_over_the_measured_gain(tmp_path, second, gain):
    write_offset(tmp_path, [second + 25 * gain, second])
    assert post.offset(str(tmp_path))["offset_ff"] == pytest.approx(second / gain, rel=1e-3)


def test_offset_swapped_full_scale_fails(tmp_path):
    write_offset(tmp_path, [-0.24, 0.01])
    with pytest.raises(MeasureError, match="wrong sign"):
        post.offset(str(tmp_path))


def test_offset_missing_conversion_fails(tmp_path):
    write_offset(tmp_path, [0.25])
    with pytest.raises(MeasureError, match="held readings"):
        post.offset(str(tmp_path))


def write_psrr(path, sign, end=9.5e-6, settling=0.0, early_cycle=False, ripple_out=(10e-6, 10e-6)):
    """Both full-scale runs of the psrr deck, with output ripple amplitudes (negative, positive)."""
    time = np.linspace(0, end, int(end / 0.5e-9) + 1)
    sh = np.where(time > 2.9e-6, VDDD, 0.0)
    if early_cycle:
        sh[(time > 2.15e-6) & (time < 2.4e-6)] = VDDD
    hold = np.full_like(time, VDDD)
    vdda = 1.2 + 10e-3 * np.sin(2 * math.pi * 1e6 * time)
    for name, reading, amplitude in zip(post.PSRR_ENDS, (-0.25, 0.25), ripple_out):
        # 10 uV of ripple on a drifting output: 60 dB
        vdiff = reading + sign * amplitude * np.sin(2 * math.pi * 1e6 * time + 1.0) + sign * 500 * time
        vdiff += settling * np.exp(-(time - 2.9e-6) / 0.3e-6)
        vdiff[time < 2.9e-6] = 0.0
        write_columns(path / f"psrr_{name}.dat", {"time": time, "vdiff": vdiff, "sh": sh, "hold": hold,
                                                  "vdda": vdda, "vddd": np.full_like(time, VDDD)})


@pytest.mark.parametrize("sign", [1, -1])
def test_psrr_fits_held_phase(tmp_path, sign):
    write_psrr(tmp_path, sign)
    assert post.psrr(str(tmp_path))["psrr_db"] == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("ripple_out", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_psrr_takes_the_worse_end(tmp_path, ripple_out):
    # 20 uV against 10 mV is 53.98 dB, whichever end carries it
    write_psrr(tmp_path, 1, ripple_out=ripple_out)
    assert post.psrr(str(tmp_path))["psrr_db"] == pytest.approx(53.98, abs=0.05)


def test_psrr_missing_end_fails(tmp_path):
    write_psrr(tmp_path, 1)
    (tmp_path / "psrr_positive.dat").unlink()
    with pytest.raises(MeasureError, match="psrr_positive.dat"):
        post.psrr(str(tmp_path))


def test_psrr_skips_the_settling(tmp_path):
    # a 1 mV tail with 0.3 us time constant is down to 1 nV after 2 us
    write_psrr(tmp_path, 1, settling=1e-3)
    assert post.psrr(str(tmp_path))["psrr_db"] == pytest.approx(60, abs=0.1)


def test_psrr_starts_at_the_held_phase(tmp_path):
    # the wake-up amplify cycle 0.75 us earlier must not start the settling time
    write_psrr(tmp_path, 1, settling=1e-3, early_cycle=True)
    assert post.psrr(str(tmp_path))["psrr_db"] == pytest.approx(60, abs=0.1)


def test_psrr_short_window_fails(tmp_path):
    write_psrr(tmp_path, 1, end=7.5e-6)
    with pytest.raises(MeasureError, match="under 4 periods"):
        post.psrr(str(tmp_path))


def test_psrr_without_hold_fails(tmp_path):
    time = np.linspace(0, 19.5e-6, 3901)
    zeros = np.zeros_like(time)
    for name in post.PSRR_ENDS:
        write_columns(tmp_path / f"psrr_{name}.dat", {"time": time, "vdiff": zeros, "sh": zeros + VDDD,
                                                      "hold": zeros, "vdda": zeros + 1.2,
                                                      "vddd": zeros + VDDD})
    with pytest.raises(MeasureError, match="never held"):
        post.psrr(str(tmp_path))


def write_loop(path, dc_gain, pole1, pole2):
    frequency = np.logspace(1, 10, 901)
    s = 1j * frequency
    loop = dc_gain / ((1 + s / pole1) * (1 + s / pole2))
    write_columns(path, {"frequency": frequency, "loop_re": loop.real, "loop_im": loop.imag})


# second poles of three loops; the 10 MHz one sets the worst margin
STABILITY_POLES = [3e7, 2e7, 1e7]


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_stability_takes_worst_of_each_loop(tmp_path, worst):
    poles = list(STABILITY_POLES)
    poles[worst], poles[2] = poles[2], poles[worst]
    cm_poles = list(reversed(poles))
    for name, dm_pole, cm_pole in zip(post.LOOP_CONFIGURATIONS, poles, cm_poles):
        write_loop(tmp_path / f"loop_{name}.dat", 1000, 1e4, dm_pole)
        write_loop(tmp_path / f"loop_cm_{name}.dat", 100, 1e5, cm_pole)
    figures = post.stability(str(tmp_path))
    assert figures["pm_dm_deg"] == pytest.approx(51.8, abs=0.5)
    # the common-mode loops cross near 7.86 MHz with their first pole at 100 kHz
    assert figures["pm_cm_deg"] == pytest.approx(52.5, abs=0.5)


def test_stability_reads_the_held_configuration(tmp_path):
    for name in post.LOOP_CONFIGURATIONS:
        write_loop(tmp_path / f"loop_{name}.dat", 1000, 1e4, 3e7)
        write_loop(tmp_path / f"loop_cm_{name}.dat", 100, 1e5, 3e7)
    write_loop(tmp_path / "loop_cm_phi2_hold.dat", 100, 1e5, 1e7)
    figures = post.stability(str(tmp_path))
    assert figures["pm_cm_deg"] == pytest.approx(52.5, abs=0.5)
    assert figures["pm_dm_deg"] > 70


def test_stability_missing_loop_fails(tmp_path):
    write_loop(tmp_path / "loop_phi1.dat", 1000, 1e4, 1e7)
    with pytest.raises(MeasureError, match="cannot read"):
        post.stability(str(tmp_path))


def test_stability_missing_held_loop_fails(tmp_path):
    for name in post.LOOP_CONFIGURATIONS:
        write_loop(tmp_path / f"loop_{name}.dat", 1000, 1e4, 3e7)
        write_loop(tmp_path / f"loop_cm_{name}.dat", 100, 1e5, 3e7)
    (tmp_path / "loop_cm_phi2_hold.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.stability(str(tmp_path))


# 10 kohm at 85 C makes 13.3 nV/sqrt(Hz)
RPPD_LINES = "rppd_ohm = 10e3\nrppd_density = {:.6e}\n".format(
    math.sqrt(4 * 1.380649e-23 * 358.15 * 10e3))


KELVIN = 358.15


def lorentzian_charge(frequency, capacitance, resistance):
    """Charge density that a resistor leaves through itself on a capacitor."""
    thermal = math.sqrt(4 * 1.380649e-23 * KELVIN * resistance)
    return capacitance * thermal / np.sqrt(1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)


def write_noise(folder, ktc_scale=1.0, gain_re=-9e-3, gain_im=1e-5, rppd=RPPD_LINES, shift=0.0):
    frequency = np.logspace(1, 10, 3601)
    write_columns(folder / "noise_ktc.dat", {
        "frequency": frequency,
        "onoise": ktc_scale * lorentzian_charge(frequency, 500e-15, 1e3)})
    # 60 aC rms flat from 1 to 51 MHz, and 1/f charge below 10 kHz that the
    # amplify phase reads again
    phi1 = np.where((frequency >= 1e6) & (frequency <= 51e6), 60e-18 / math.sqrt(50e6), 0.0)
    phi1 += np.where(frequency < 1e4, 1e-15 / frequency, 0.0)
    write_columns(folder / "noise_phi1.dat", {"frequency": frequency, "onoise": phi1})
    # 300 uV rms flat from 10 Hz to 1 MHz
    phi2 = np.where(frequency <= 1e6, 300e-6 / math.sqrt(1e6 - 10), 0.0)
    write_columns(folder / "noise_phi2.dat", {"frequency": frequency, "onoise": phi2})
    (folder / "noise.txt").write_text(
        f"charge_gain_re = {gain_re}\ncharge_gain_im = {gain_im}\ncktc_f = 500e-15\n"
        f"cel_f = 275e-15\ntemp_c = 85\nshift_v = {shift}\n" + rppd)


def test_noise_sums_terms(tmp_path):
    write_noise(tmp_path)
    figures = post.noise(str(tmp_path))
    precharge = math.sqrt(2 * 1.380649e-23 * KELVIN * 275e-15) / 0.6
    autozero = 60e-18 / 0.6
    amplify = 300e-6 / 9e12
    expected = math.sqrt(precharge ** 2 + autozero ** 2 + amplify ** 2) * 1e15
    assert figures["noise_ff_rms"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_noise_refers_by_the_shifted_step(tmp_path, shift):
    write_noise(tmp_path)
    nominal = post.noise(str(tmp_path))["noise_ff_rms"]
    write_noise(tmp_path, shift=shift)
    shifted = post.noise(str(tmp_path))["noise_ff_rms"]
    # every term scales with 0.6 V over the step less the shift: 5.3% up or 4.8% down
    assert shifted / nominal == pytest.approx(0.6 / (0.6 - shift), rel=1e-6, abs=0)


def test_noise_prints_the_shift_in_mv(tmp_path):
    write_noise(tmp_path, shift=0.3)
    assert post.noise(str(tmp_path))["shift_mv"] == pytest.approx(300)
    write_noise(tmp_path, shift=-0.026)
    assert post.noise(str(tmp_path))["shift_mv"] == pytest.approx(-26)


@pytest.mark.parametrize("shift", [0.6, -0.7, float("nan")])
def test_noise_shift_as_large_as_the_step_fails(tmp_path, shift):
    write_noise(tmp_path, shift=shift)
    with pytest.raises(MeasureError, match="did not convert"):
        post.noise(str(tmp_path))


def test_noise_uses_the_measured_gain(tmp_path):
    write_noise(tmp_path, gain_re=-4.5e-3)
    low = post.noise(str(tmp_path))["noise_ff_rms"]
    write_noise(tmp_path, gain_re=-9e-3)
    high = post.noise(str(tmp_path))["noise_ff_rms"]
    precharge_autozero = (2 * 1.380649e-23 * KELVIN * 275e-15) / 0.36 + (60e-18 / 0.6) ** 2
    amplify_low = math.sqrt(low ** 2 * 1e-30 - precharge_autozero)
    amplify_high = math.sqrt(high ** 2 * 1e-30 - precharge_autozero)
    assert amplify_low / amplify_high == pytest.approx(2, rel=0.02)


def test_noise_swapped_gain_fails(tmp_path):
    write_noise(tmp_path, gain_re=9e-3)
    with pytest.raises(MeasureError, match="sign"):
        post.noise(str(tmp_path))


@pytest.mark.parametrize("scale", [math.sqrt(2), math.sqrt(0.5)])
def test_noise_ktc_check_fails(tmp_path, scale):
    write_noise(tmp_path, ktc_scale=scale)
    with pytest.raises(MeasureError, match="kT/C"):
        post.noise(str(tmp_path))


def test_noise_silent_rppd_fails(tmp_path):
    write_noise(tmp_path, rppd="rppd_ohm = 10e3\nrppd_density = 1e-12\n")
    with pytest.raises(MeasureError, match="rppd"):
        post.noise(str(tmp_path))


def test_noise_missing_figure_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("temp_c = 85\n")
    with pytest.raises(MeasureError, match="lacks"):
        post.noise(str(tmp_path))


def test_noise_missing_ktc_run_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_ktc.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.noise(str(tmp_path))


def test_main_rejects_unknown_bench(capsys):
    assert post.main(["post", "nosuch", "/tmp"]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_reports_failure(tmp_path, capsys):
    assert post.main(["post", "steps", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_startup_takes_the_slower_start(tmp_path):
    for ramp, release in ((1.2, 0.5), (0.5, 1.2)):
        (tmp_path / "startup.txt").write_text(f"t_ramp_us = {ramp}\nt_pd_us = {release}\n")
        assert post.startup(str(tmp_path))["t_start_us"] == pytest.approx(1.2)


def test_startup_missing_figure_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("t_ramp_us = 1.0\n")
    with pytest.raises(MeasureError, match="t_pd_us"):
        post.startup(str(tmp_path))


def test_startup_garbled_figure_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("t_ramp_us = fast\nt_pd_us = 1.0\n")
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))

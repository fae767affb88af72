import math
import os

import numpy as np
import pytest

from chemcap import model, model_bench
from chemcap.measure import BOLTZMANN, MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ideal(**changes):
    """A channel whose baseline cancels the electrodes exactly, with no parasitics."""
    values = dict(electrode=275e-15, baseline=250e-15, feedback=60e-15, island_amplify=585e-15,
                  island_autozero=310e-15, input_dm=1e-18, input_cm=1e-18, coupling=0.0,
                  hold=3e-12, hold_node=3e-12, open_loop_gain=1e12,
                  autozero_cm_error=0.0, amplify_cm_error=0.0)
    values.update(changes)
    return model.Channel(**values)


# gain

def test_ideal_charge_sharing_gives_step_over_feedback():
    channel = ideal()
    assert model.summing_node_shift(channel, 0.0) == pytest.approx(0, abs=1e-12)
    assert model.gain(channel) == pytest.approx(0.6 / 60e-15, rel=1e-3, abs=0)
    assert float(model.output(channel, 25e-15)) > 0 > float(model.output(channel, -25e-15))


def test_uncancelled_electrode_moves_summing_nodes():
    channel = ideal(electrode=300e-15)
    expected = (0.6 * 300e-15 - 0.66 * 250e-15) / (585e-15 + 1e-18)
    assert model.summing_node_shift(channel, 0.0) == pytest.approx(expected, rel=1e-9, abs=0)
    assert model.gain(channel) == pytest.approx((0.6 - expected) / 60e-15, rel=2e-3, abs=0)


def test_cell_difference_bows_the_transfer():
    channel = ideal()
    high = float(model.output(channel, 25e-15))
    low = float(model.output(channel, -25e-15))
    # delta is +12.55 mV at +25 fF and -13.10 mV at -25 fF
    assert high < -low
    assert -low / high - 1 == pytest.approx(0.61310 / 0.58745 - 1, rel=0.01)


def test_loop_and_hold_factors():
    channel = ideal(open_loop_gain=1000.0, island_amplify=599e-15, input_dm=1e-15, hold_node=3.06e-12)
    assert model.feedback_factor(channel) == pytest.approx(0.1)
    assert model.loop_factor(channel) == pytest.approx(1 / 1.01)
    assert model.hold_ratio(channel) == pytest.approx(3 / 3.06)


def test_nonlinearity_of_a_parabola():
    x = np.linspace(-25e-15, 25e-15, 201)
    bow = 0.5e-15
    y = 1e13 * (x - bow * (x / 25e-15) ** 2)
    expected = 100 * bow * (1 - np.mean((x / 25e-15) ** 2)) / 50e-15
    assert model.nonlinearity_pct_fs(x, y) == pytest.approx(expected, rel=1e-6, abs=0)
    assert model.nonlinearity_pct_fs(x, -y[::-1]) == pytest.approx(expected, rel=1e-6, abs=0)


def test_falling_transfer_fails():
    x = np.linspace(-1, 1, 11)
    with pytest.raises(MeasureError, match="falls"):
        model.line_residual(x, -x)


# offset

def test_offset_terms():
    channel = ideal()
    assert model.ota_offset_term(channel, 1e-3) == pytest.approx(275e-15 * 1e-3 / 0.6, rel=1e-6, abs=0)
    assert model.baseline_mismatch_term(channel, 0.001) == pytest.approx(
        math.sqrt(2) * 0.001 * 250e-15 * 0.66 / 0.6)
    assert model.switch_charge_term([3e-18, 4e-18]) == pytest.approx(math.sqrt(2) * 5e-18 / 0.6, rel=1e-6, abs=0)


# noise

def test_electrode_ktc():
    kt = BOLTZMANN * (85 + 273.15)
    assert model.electrode_ktc(ideal(), 85) == pytest.approx(math.sqrt(2 * kt * 275e-15) / 0.6, rel=1e-9, abs=0)
    assert model.electrode_ktc(ideal(), 85) == pytest.approx(0.0869e-15, rel=2e-3, abs=0)


def test_frozen_charge_of_a_silent_ota_is_ktc_of_the_island():
    frequency = np.logspace(1, 9, 161)
    silent = np.zeros_like(frequency)
    loop = 1e4 / (1 + 1j * frequency / 1e3)
    kt = BOLTZMANN * (27 + 273.15)
    island = 310e-15 + 1e-18
    assert model.autozero_frozen(ideal(), 27, frequency, silent, loop) == pytest.approx(
        math.sqrt(2 * kt * island) / 0.6, rel=1e-9)


def test_amplify_noise_of_a_white_input_in_a_one_pole_loop():
    frequency = np.logspace(1, 11, 2001)
    density = np.full_like(frequency, 10e-9)
    gbw = 1e8
    channel = ideal(island_amplify=599e-15, input_dm=1e-15)
    open_loop = 1e6 / (1 + 1j * frequency * 1e6 / gbw)
    band = math.pi / 2 * gbw * 0.1
    expected = 10e-9 * math.sqrt(band) * 600e-15 / 0.6
    assert model.amplify_noise(channel, frequency, density, open_loop) == pytest.approx(expected, rel=0.02)


def test_hold_ktc_of_a_lone_capacitor():
    kt = BOLTZMANN * (85 + 273.15)
    assert model.hold_ktc(ideal(), 85, 1e13) == pytest.approx(math.sqrt(2 * kt / 3e-12) / 1e13, rel=1e-9, abs=0)


def test_negative_noise_density_fails():
    with pytest.raises(MeasureError, match="never negative"):
        model.spectrum_power([1, 2, 3], [1, -1, 1])


# supply rejection

def test_output_common_mode_adds_each_line_error():
    own = np.array([0.01])
    gains = {"vbp": np.array([-2.0]), "vbn": np.array([1.0])}
    tracking = {"vbp": np.array([0.99]), "vbn": np.array([0.02])}
    total = model.output_common_mode(own, gains, tracking, ("vbp",))
    assert total[0] == pytest.approx(0.01 + 0.02 + 0.02)


def test_summing_node_common_mode_conversion():
    channel = ideal()
    summing = model.summing_node_common_mode(channel, 0.01, 0.0, 25e-15)
    assert summing == pytest.approx(60e-15 * 0.01 / (585e-15 + 1e-18 + 12.5e-15), rel=1e-6, abs=0)
    with_charge = model.summing_node_common_mode(channel, 0.01, 1e-15, 25e-15)
    assert with_charge == pytest.approx((60e-15 * 0.01 + 1e-15) / (585e-15 + 1e-18 + 12.5e-15), rel=1e-6, abs=0)
    differential = model.supply_to_output(channel, summing, 1e12, 25e-15)
    assert differential == pytest.approx(25e-15 * summing / 60e-15, rel=1e-6, abs=0)
    assert model.rejection_db(1e-3) == pytest.approx(60)


def test_supply_without_output_fails():
    with pytest.raises(MeasureError, match="no finite nonzero"):
        model.rejection_db([0.0])


# bench helpers

def test_spice_numbers():
    assert model_bench.spice_number("2u") == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert model_bench.spice_number("16.33u") == pytest.approx(16.33e-6, rel=1e-6, abs=0)
    assert model_bench.spice_number("1meg") == pytest.approx(1e6)
    assert model_bench.spice_number("0.13") == pytest.approx(0.13)
    with pytest.raises(MeasureError):
        model_bench.spice_number("wide")


def test_ngspice_errors_are_found():
    log = "Note: ok\nError: no such vector dd_re\nTimestep too small\nmeasure tpd failed!\n"
    assert len(model_bench.ngspice_errors(log)) == 3
    assert model_bench.ngspice_errors("Doing analysis at TEMP = 27\nNo. of Data Rows : 61\n") == []


def test_cosim_time_reversal_is_an_error():
    line = "Error: time reversal (5.12571e-06->5.125701667e-06) in Icarus Shim VPI!\n"
    assert model_bench.ngspice_errors(line) == [line.strip()]


def test_offset_devices_by_their_nets():
    devices = model_bench.offset_devices(os.path.join(CASES, "model_cells.spice"))
    roles = {name: role for name, role, *_ in devices}
    assert roles == {"x1": "pair_xp", "x2": "pair_xn", "x3": "sink", "x4": "sink", "x5": "source"}


def test_swnet_parts_of_the_schematic():
    area, switches = model_bench.swnet_parts(os.path.join(CASES, "model_cells.spice"))
    assert area == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert model_bench.switch_width(switches["az"]) == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert [name for name, *_ in switches["pre"]] == ["xpre_p"]
    assert [name for name, *_ in switches["sh"]] == ["xsh_p"]


def test_swnet_parts_of_an_extraction():
    area, switches = model_bench.swnet_parts(os.path.join(CASES, "model_swnet_extracted.spice"))
    # two units from XP to BP; the feedback and the N-side units are not the baseline
    assert area == pytest.approx(2 * 2.53e-6 * 2.53e-6, rel=1e-6, abs=0)
    assert sorted(name for name, *_ in switches["az"]) == ["x1", "x3"]
    assert model_bench.switch_width(switches["az"]) == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert switches["pre"] == [("x4", "sg13_lv_pmos", pytest.approx(0.5e-6, rel=1e-6, abs=0), pytest.approx(0.13e-6))]
    assert [name for name, *_ in switches["sh"]] == ["x5"]


def test_swnet_probe_lines_sum_the_fingers():
    _, switches = model_bench.swnet_parts(os.path.join(CASES, "model_swnet_extracted.spice"))
    lines = model_bench.passive_probe_lines(switches)
    assert "let cgg_az = @n.x1.x1.nsg13_lv_nmos[cgg] + @n.x1.x3.nsg13_lv_nmos[cgg]" in lines
    assert "let cgg_pre = @n.x1.x4.nsg13_lv_pmos[cgg]" in lines
    assert "let cgg_sh = @n.x2.x5.nsg13_lv_nmos[cgg]" in lines


def test_swnet_without_baseline_or_switch_fails(tmp_path):
    text = open(os.path.join(CASES, "model_swnet_extracted.spice")).read()
    no_baseline = tmp_path / "no_baseline.spice"
    no_baseline.write_text(text.replace("XP bp cap_cmim", "XP fp cap_cmim"))
    with pytest.raises(MeasureError, match="baseline"):
        model_bench.swnet_parts(str(no_baseline))
    no_sample = tmp_path / "no_sample.spice"
    no_sample.write_text(text.replace("XP P2 ELS", "XP P2B ELS"))
    with pytest.raises(MeasureError, match="sh switch"):
        model_bench.swnet_parts(str(no_sample))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("w=0.5u l=0.13u\nX5", "w=wide l=0.13u\nX5"))
    with pytest.raises(MeasureError):
        model_bench.swnet_parts(str(garbled))


def test_ota_sigma_vos_known_answer():
    devices = model_bench.offset_devices(os.path.join(CASES, "model_cells.spice"))
    points = {"gm_x1": 100e-6, "id_x1": 10e-6, "gm_x2": 100e-6, "id_x2": -10e-6,
              "gm_x3": 50e-6, "id_x3": 5e-6, "gm_x4": 50e-6, "id_x4": 5e-6,
              "gm_x5": 40e-6, "id_x5": -4e-6}
    mismatch = model_bench.kit_mismatch(os.path.join(CASES, "kit"))
    pair = 2 * ((100e-6 * 1.1e-3) ** 2 + (10e-6 * 1.65e-3) ** 2)
    sinks = 2 * ((50e-6 * 1.95e-3) ** 2 + (5e-6 * 2.5e-3) ** 2)
    source = (40e-6 * 2.2e-3) ** 2 + (4e-6 * 3.3e-3) ** 2
    expected = math.sqrt(pair + sinks + source) / 100e-6
    assert model_bench.ota_sigma_vos(devices, points, mismatch) == pytest.approx(expected, rel=1e-6, abs=0)
    del points["gm_x4"]
    with pytest.raises(MeasureError, match="gm_x4"):
        model_bench.ota_sigma_vos(devices, points, mismatch)


def test_kit_mismatch_coefficients():
    mismatch = model_bench.kit_mismatch(os.path.join(CASES, "kit"))
    assert mismatch["nmos", "delvto"] == pytest.approx(3.9e-9, rel=1e-6, abs=0)
    assert mismatch["pmos", "factuo"] == pytest.approx(3.3e-9, rel=1e-6, abs=0)
    assert mismatch["mim"] == pytest.approx(1e-8, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.kit_mismatch(CASES)


def test_open_loop_gain_must_be_flat():
    frequency = np.array([10.0, 100.0])
    assert model_bench.low_frequency_gain(frequency, np.array([5000 + 10j, 4000])) == 5000
    with pytest.raises(MeasureError, match="flat"):
        model_bench.low_frequency_gain(frequency, np.array([5000 + 2000j, 4000]))
    with pytest.raises(MeasureError, match="flat"):
        model_bench.low_frequency_gain(frequency, np.array([-5000 + 0j, 4000]))


def test_grid_point_missing_fails():
    frequency = np.array([1e4, 1e5, 1e6])
    values = np.array([1, 2, 3])
    assert list(model_bench.on_grid(frequency, values, [1e6, 1e4])) == [3, 1]
    with pytest.raises(MeasureError, match="no gain point"):
        model_bench.on_grid(frequency, values, [2e5])


# the whole evaluation on block results with a known answer

GAIN_GRID = np.logspace(1, 9, 161)
PSRR_GRID = np.logspace(4, 7, 61)


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([np.real(columns[name]) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, frequency, **columns):
    table = {"frequency": frequency}
    for name, values in columns.items():
        values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
        table[name + "_re"] = values.real
        table[name + "_im"] = values.imag
    write_columns(path, table)


def write_figures(path, figures):
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


def held_conversions(path, values, period=10e-6, first=4.6e-6):
    time = np.linspace(0, first + len(values) * period, 20000)
    vout = np.zeros_like(time)
    valid = np.zeros_like(time)
    trk = np.zeros_like(time)
    for number, value in enumerate(values):
        sample = first + number * period
        vout[(time >= sample) & (time < sample + period - 1.25e-6)] = value
        valid[(time >= sample + 0.5e-6) & (time < sample + period - 1.5e-6)] = 1.2
        trk[(time >= sample - 1.25e-6) & (time < sample)] = 1.2
    write_columns(path, {"time": time, "vout": vout, "valid": valid, "trk": trk,
                         "vddd": np.full_like(time, 1.2)})


@pytest.fixture
def blocks(tmp_path):
    """Block results of an ideal channel: exact cancellation, near-infinite A0, no
    hold loss, and 10 mV of output common mode per volt of supply."""
    folder = tmp_path / "run"
    folder.mkdir()
    write_figures(folder / "passives.txt", {
        "cgg_az": 1e-15, "cgg_pre": 0.3e-15, "cgg_sh": 0.3e-15, "c_el_pair": 550e-15,
        "c_b_p": 250e-15, "c_b_n": 250e-15, "c_az_p": 310e-15, "c_az_n": 310e-15,
        "c_amp_p": 585e-15, "c_amp_n": 585e-15, "c_fb_p": 60e-15, "c_fb_n": 60e-15,
        "c_h_p": 3e-12, "c_h_n": 3e-12, "c_out_p": 3e-12, "c_out_n": 3e-12})
    write_figures(folder / "loads.txt", {"ocm_phi2_v": 0.6, "xcm_phi1_v": 0.35, "c_in_dm": 15e-15,
                                         "c_in_cm": 15e-15, "c_xo": 0.0})
    write_figures(folder / "loads_devices.txt", {
        "gm_x1": 100e-6, "id_x1": 10e-6, "gm_x2": 100e-6, "id_x2": 10e-6, "gm_x3": 50e-6,
        "id_x3": 5e-6, "gm_x4": 50e-6, "id_x4": 5e-6, "gm_x5": 40e-6, "id_x5": 4e-6})
    write_figures(folder / "noise.txt", {"temp_c": 85})
    open_loop = 1e9 / (1 + 1j * GAIN_GRID / 1e4)
    write_complex(folder / "amplifier_gain.dat", GAIN_GRID, gain=open_loop)
    write_complex(folder / "noise_gain.dat", GAIN_GRID, gain=open_loop)
    write_complex(folder / "noise_loop.dat", GAIN_GRID, loop=1e3 / (1 + 1j * GAIN_GRID / 1e4))
    write_columns(folder / "noise_input.dat", {"frequency": GAIN_GRID, "inoise": np.full_like(GAIN_GRID, 10e-9)})
    write_complex(folder / "amplifier_supply.dat", PSRR_GRID, vbp=1.0, vbpc=1.0, vbn=0.0, vbnc=0.0)
    write_complex(folder / "supply_vdda.dat", PSRR_GRID, ocm=0.01, iin=0.0, check=2j * np.pi * PSRR_GRID * 10e-15)
    for line in model_bench.BIAS_LINES:
        write_complex(folder / f"supply_{line}.dat", PSRR_GRID, ocm=-3.0, iin=1e-9)
    held_conversions(folder / "conversions.dat", [-0.25, 0.25])
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": os.path.join(CASES, "model_cells.spice"), "SIGNOFF_CORNER": "tt"}
    return model_bench.Run(environ)


def test_evaluate_ideal_blocks(blocks):
    results, records = model_bench.evaluate(blocks, model_bench.kit_mismatch(os.path.join(CASES, "kit")))
    assert results["model_gain_mv_per_ff"] == pytest.approx(10.0, rel=2e-3)
    assert results["transistor_gain_mv_per_ff"] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert results["gain_match_pct"] == pytest.approx(0, abs=0.2)
    summing = 60e-15 * 0.01 / (600e-15 + 12.5e-15)
    assert results["model_psrr_db"] == pytest.approx(-20 * math.log10(25e-15 / 60e-15 * summing), abs=0.01)
    header, rows = records["transfer.csv"]
    assert header == "delta_c_ff,out_mv,residual_ff" and len(rows) == 201
    assert float(rows[0][0]) == -25 and float(rows[-1][0]) == 25
    assert [name for name, _ in records["noise_budget.csv"][1]] == [
        "electrode_ktc", "az_frozen", "amplify", "tnh_ktc", "total"]
    assert len(records["psrr.csv"][1]) == 61


def test_evaluate_missing_block_result_fails(blocks):
    os.remove(os.path.join(blocks.folder, "supply_vbn.dat"))
    with pytest.raises(MeasureError, match="supply_vbn.dat"):
        model_bench.evaluate(blocks, model_bench.kit_mismatch(os.path.join(CASES, "kit")))


def test_evaluate_garbled_block_result_fails(blocks):
    write_figures(os.path.join(blocks.folder, "passives.txt"), {"c_el_pair": "nan", "c_b_p": "wide"})
    with pytest.raises(MeasureError, match="passives.txt"):
        model_bench.evaluate(blocks, model_bench.kit_mismatch(os.path.join(CASES, "kit")))


def test_evaluate_input_current_check(blocks):
    path = os.path.join(blocks.folder, "supply_vdda.dat")
    write_complex(path, PSRR_GRID, ocm=0.01, iin=0.0, check=-2j * np.pi * PSRR_GRID * 10e-15)
    with pytest.raises(MeasureError, match="wrong sign"):
        model_bench.evaluate(blocks, model_bench.kit_mismatch(os.path.join(CASES, "kit")))


def test_evaluate_short_transient_fails(blocks):
    held_conversions(os.path.join(blocks.folder, "conversions.dat"), [-0.25])
    with pytest.raises(MeasureError, match="held readings"):
        model_bench.evaluate(blocks, model_bench.kit_mismatch(os.path.join(CASES, "kit")))


def test_records_name_their_corner(tmp_path):
    model_bench.write_record(str(tmp_path), "psrr.csv", "slow_cold", "freq_hz,psrr_db", [("1e6", "60.0")])
    lines = (tmp_path / "psrr.csv").read_text().splitlines()
    assert lines[0].startswith("#") and "model" in lines[0] and "slow_cold" in lines[0]
    assert lines[1:] == ["freq_hz,psrr_db", "1e6,60.0"]


def test_bench_outside_signoff_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        model_bench.Run({})


"""Figures of the channel benches from the waveforms their decks write.

Run as `python3 -m chemcap.post BENCH [FOLDER]` after the deck; FOLDER defaults to
$SIGNOFF_DIR. Every figure is printed as `name = value`.
"""

import math
import os
import sys

import numpy as np

from chemcap import measure
from chemcap.measure import MeasureError

# cell capacitance steps of the staircase, fF, one per conversion (benches/steps.sp)
STEPS_FF = [-25.0, -12.5, 0.0, 12.5, 25.0, -25.0]

# the wake and offset decks read this conversion after the release of PD
OFFSET_CONVERSION = 2

# the offset deck's wake-up conversion reads full scale, for the gain of the same run
OFFSET_FULL_SCALE_CONVERSION = 1
OFFSET_FULL_SCALE_FF = 25.0

# S_az opens as phase 2 starts and the T&H samples as it ends, 7 clock cycles at 4 MHz
# later. Frozen charge that is still on the OTA input by then is read again and cancels.
AMPLIFY_PHASE_S = 1.75e-6

# electrode step; the shift of the summing nodes is judged by its own row
ELECTRODE_STEP_V = 0.6

# the PSRR fit skips the settling of the held amplify phase and spans at least 4 periods
PSRR_SETTLE_S = 2e-6
PSRR_PERIODS = 4


def load(folder, name):
    return measure.read_wrdata(os.path.join(folder, name))


def spectrum(folder, name):
    """Frequency and output noise density of a .noise run that the deck wrote."""
    data = load(folder, name)
    return measure.column(data, "frequency"), measure.column(data, "onoise")


def load_figures(folder, name, needed):
    figures = measure.read_figures(os.path.join(folder, name))
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)}")
    return figures


def logic_threshold(data):
    return 0.5 * float(np.max(measure.column(data, "vddd")))


def falling_edges(time, signal, threshold):
    high = signal > threshold
    return time[1:][high[:-1] & ~high[1:]]


def rising_edges(time, signal, threshold):
    high = signal > threshold
    return time[1:][~high[:-1] & high[1:]]


def sample_instants(data, readings):
    """The sample edge (TRK falling) before each held reading."""
    time = measure.column(data, "time")
    edges = falling_edges(time, measure.column(data, "trk"), logic_threshold(data))
    instants = []
    for start, _ in readings:
        before = edges[edges < start]
        if len(before) == 0:
            raise MeasureError(f"no sample edge before the reading at {start:.3e} s")
        instants.append(before[-1])
    return instants


def readings_of(data):
    time = measure.column(data, "time")
    return measure.held_readings(time, measure.column(data, "vout"),
                                 measure.column(data, "valid"), logic_threshold(data))


def steps(folder):
    data = load(folder, "steps.dat")
    readings = readings_of(data)
    if len(readings) < len(STEPS_FF):
        raise MeasureError(f"{len(readings)} held readings, {len(STEPS_FF)} steps")
    readings = readings[:len(STEPS_FF)]
    figures = measure.staircase(STEPS_FF, [value for _, value in readings])
    for number, (step, (_, value)) in enumerate(zip(STEPS_FF, readings), start=1):
        print(f"step {number}: {step:+6.1f} fF reads {value * 1e3:+8.2f} mV")

    time = measure.column(data, "time")
    supply = float(np.median(measure.column(data, "vdda")))
    power = measure.average_power(time, measure.column(data, "ivdda"), supply,
                                  readings[0][0], readings[-1][0])
    return {
        "gain_mv_per_ff": figures["gain_mv_per_ff"],
        "read_error_ff": figures["read_error_ff"],
        "fit_error_ff": figures["fit_error_ff"],
        "p_active_uw": power * 1e6,
    }


def power_down_interval(data):
    """The one rise of PD during a wake run and its release after it, s."""
    time = measure.column(data, "time")
    pd = measure.column(data, "pd")
    threshold = logic_threshold(data)
    rises = rising_edges(time, pd, threshold)
    falls = falling_edges(time, pd, threshold)
    if len(rises) != 1:
        raise MeasureError(f"the wake deck must raise PD once while running, not {len(rises)} times")
    down = rises[0]
    after = falls[falls > down]
    if len(after) != 1:
        raise MeasureError("the wake deck must release PD once after raising it")
    return float(down), float(after[0])


def wake(folder):
    return wake_figures(load(folder, "wake.dat"))


def wake_figures(data):
    time = measure.column(data, "time")
    down, release = power_down_interval(data)

    # leakage over the last 40% of power-down, once the nodes have discharged,
    # ending 50 ns before the release so that no start-up current is averaged in
    start = down + 0.6 * (release - down)
    current = measure.average_power(time, measure.column(data, "ivdda"), 1.0, start,
                                    release - 50e-9)

    readings = [reading for reading in readings_of(data) if reading[0] > release]
    instants = sample_instants(data, readings)
    wake_time = measure.settle_time(instants, [value for _, value in readings], release)
    return {"i_pd_na": current * 1e9, "wake_us": wake_time * 1e6}


def offset(folder):
    data = load(folder, "offset.dat")
    readings = readings_of(data)
    if len(readings) < max(OFFSET_CONVERSION, OFFSET_FULL_SCALE_CONVERSION):
        raise MeasureError(f"{len(readings)} held readings, conversions {OFFSET_CONVERSION} "
                           f"and {OFFSET_FULL_SCALE_CONVERSION} are read")
    value = readings[OFFSET_CONVERSION - 1][1]
    full_scale = readings[OFFSET_FULL_SCALE_CONVERSION - 1][1]
    gain = (full_scale - value) / OFFSET_FULL_SCALE_FF
    print(f"gain {gain * 1e3:.3f} mV/fF from conversion {OFFSET_FULL_SCALE_CONVERSION} "
          f"at {OFFSET_FULL_SCALE_FF:+.0f} fF")
    if not gain > 0:
        raise MeasureError(f"the full-scale conversion reads {full_scale * 1e3:.2f} mV against "
                           f"{value * 1e3:.2f} mV at zero, so the gain has the wrong sign")
    return {"offset_ff": value / gain}


# the psrr deck holds a full-scale reading of each sign in its own run
PSRR_ENDS = ("negative", "positive")


def psrr_of(data, frequency=1e6):
    """Supply rejection of one held amplify phase, dB."""
    time = measure.column(data, "time")
    hold = measure.column(data, "hold") > logic_threshold(data)
    sh = measure.column(data, "sh") > logic_threshold(data)
    window = hold & sh
    if np.count_nonzero(window) < 8:
        raise MeasureError("the amplify phase is never held")
    # The first 2 us of the amplify phase still settle after wake-up, and a fit over
    # fewer than 4 periods of the ripple would read that tail as ripple. The wake-up
    # auto-zero has one amplify cycle of its own, so the held phase is the last rise.
    starts = time[1:][window[1:] & ~window[:-1]]
    start = (starts[-1] if len(starts) else time[window][0]) + PSRR_SETTLE_S
    window &= time >= start
    if time[window][-1] - start < PSRR_PERIODS / frequency:
        raise MeasureError(f"the held amplify phase gives {(time[window][-1] - start) * 1e6:.2f} us "
                           f"after settling, under {PSRR_PERIODS} periods of the ripple")
    ripple = measure.sine_line_fit(time[window], measure.column(data, "vdda")[window], frequency)
    output = measure.sine_line_fit(time[window], measure.column(data, "vdiff")[window], frequency)
    return ripple["amplitude"], output["amplitude"]


def psrr(folder):
    rejections = []
    for end in PSRR_ENDS:
        ripple, output = psrr_of(load(folder, f"psrr_{end}.dat"))
        rejection = measure.rejection_db(ripple, output)
        print(f"{end} full scale: ripple {ripple * 1e3:.3f} mV, output {output * 1e6:.3f} uV, "
              f"{rejection:.2f} dB")
        rejections.append(rejection)
    return {"psrr_db": measure.worst(rejections)}


# configurations of the stability deck: auto-zero, amplify with the T&H tracking, and
# amplify with the T&H holding (the cycles of phase 2 after the sample edge)
LOOP_CONFIGURATIONS = ("phi1", "phi2", "phi2_hold")


def stability(folder):
    margins = {}
    for loop in ("", "cm_"):
        for configuration in LOOP_CONFIGURATIONS:
            name = loop + configuration
            data = load(folder, f"loop_{name}.dat")
            margin, crossing = measure.phase_margin(measure.column(data, "frequency"),
                                                    measure.column(data, "loop_re"),
                                                    measure.column(data, "loop_im"))
            print(f"{name}: phase margin {margin:.1f} deg at {crossing / 1e6:.2f} MHz")
            margins[name] = margin
    return {
        "pm_dm_deg": measure.worst([margins[name] for name in LOOP_CONFIGURATIONS]),
        "pm_cm_deg": measure.worst([margins["cm_" + name] for name in LOOP_CONFIGURATIONS]),
    }


def startup(folder):
    figures = load_figures(folder, "startup.txt", ("t_ramp_us", "t_pd_us"))
    return {"t_start_us": measure.worst([figures["t_ramp_us"], figures["t_pd_us"]], lowest=False)}


def signal_step(shift):
    """Voltage that a cell sees in the amplify phase: the electrode step less the shift."""
    if not -ELECTRODE_STEP_V < shift < ELECTRODE_STEP_V:
        raise MeasureError(f"the summing nodes shift by {shift * 1e3:.1f} mV, as far as the "
                           f"{ELECTRODE_STEP_V:.1f} V step, so the switched copy did not convert")
    return ELECTRODE_STEP_V - shift


def noise(folder):
    figures = load_figures(folder, "noise.txt", ("temp_c", "cktc_f", "cel_f", "charge_gain_re",
                                                 "charge_gain_im", "rppd_ohm", "rppd_density", "shift_v"))
    kelvin = figures["temp_c"] + 273.15

    # A silent rppd would leave the bias noise out of the estimate.
    ratio = figures["rppd_density"] ** 2 / (4 * measure.BOLTZMANN * kelvin * figures["rppd_ohm"])
    print(f"rppd noise against 4kTR: {ratio:.3f}")
    if not 0.5 < ratio < 2:
        raise MeasureError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise does not see the kit's resistor")

    # the charge method on a lone switch and capacitor must give kT/C
    q_ktc = measure.integrate_weighted(*spectrum(folder, "noise_ktc.dat"), AMPLIFY_PHASE_S)
    ratio = q_ktc / measure.ktc_charge(figures["temp_c"], figures["cktc_f"])
    print(f"lone switch: {ratio ** 2:.3f} of kT/C")
    if not 0.95 < ratio < 1.05:
        raise MeasureError(f"the lone switch freezes {ratio ** 2:.3f} of kT/C, so the charge method is off")

    # phi1: differential charge frozen on the summing nodes, less its slow part
    q_autozero = measure.integrate_weighted(*spectrum(folder, "noise_phi1.dat"), AMPLIFY_PHASE_S)
    print(f"frozen charge {q_autozero * 1e18:.1f} aC rms, as kT/C of "
          f"{q_autozero ** 2 / (2 * measure.BOLTZMANN * kelvin) * 1e15:.0f} fF a side")

    # A cell of 1 fF delivers the electrode step less the summing-node shift of this corner.
    step = signal_step(figures["shift_v"])
    print(f"summing-node shift {figures['shift_v'] * 1e3:+.2f} mV, signal step {step:.4f} V")

    # phi2: held output noise over the charge gain of the same corner, which the deck
    # measures with the nominal step
    gain = measure.charge_gain(figures["charge_gain_re"], figures["charge_gain_im"]) * step / ELECTRODE_STEP_V
    print(f"charge gain {gain * 1e-12:.3f} mV/fF")
    v_amplify = measure.integrate_density(*spectrum(folder, "noise_phi2.dat"))

    # electrode precharge, both sides
    q_precharge = math.sqrt(2) * measure.ktc_charge(figures["temp_c"], figures["cel_f"])

    terms = {
        "precharge": q_precharge / step,
        "autozero": q_autozero / step,
        "amplify": v_amplify / gain,
    }
    for name, value in terms.items():
        print(f"{name}: {value * 1e15:.4f} fF rms")
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return {"noise_ff_rms": total * 1e15, "shift_mv": figures["shift_v"] * 1e3}


BENCHES = {
    "steps": steps,
    "wake": wake,
    "offset": offset,
    "psrr": psrr,
    "stability": stability,
    "noise": noise,
    "startup": startup,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m chemcap.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("chemcap.post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"chemcap.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

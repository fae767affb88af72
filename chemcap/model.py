"""Channel model: gain, offset, noise and supply rejection from block parameters."""

import math
from dataclasses import dataclass

import numpy as np

from chemcap.measure import BOLTZMANN, MeasureError

STEP = 0.6            # electrode step, VPRE - VICM
BASELINE_STEP = 0.66  # VBH, the fall of the baseline bottom plates
FULL_SCALE = 25e-15   # cell difference at either end of the span
AMPLIFY_PHASE_S = 1.75e-6


@dataclass(frozen=True)
class Channel:
    """Block figures at one corner. Capacitances in F, per side."""

    electrode: float         # C_el with 25 fF of cells, as charged from VPRE
    baseline: float          # C_b, as seen by the summing node
    feedback: float          # Cf from the summing node to the opposite output
    island_amplify: float    # switch network on the summing node in phase 2 (C_el, C_b, Cf and the rest)
    island_autozero: float   # switch network on the summing node in phase 1
    input_dm: float          # OTA input, differential drive
    input_cm: float          # OTA input, common-mode drive (the tail follows)
    coupling: float          # OTA opposite output to input, less own output to input
    hold: float              # C_h
    hold_node: float         # everything on a T&H output node, C_h included
    open_loop_gain: float    # A0
    autozero_cm_error: float  # summing-node level in phase 1 less VICM, V
    amplify_cm_error: float   # output common mode in phase 2 less VOCM, V


# Gain

def summing_node_shift(channel, delta_c):
    """Common-mode move of the summing nodes in phase 2 (delta), which the CMFB leaves
    to them because it pins the output common mode."""
    step = STEP - channel.autozero_cm_error
    electrode = channel.electrode + delta_c / 2
    total = channel.island_amplify + channel.input_cm + delta_c / 2
    charge = electrode * step - channel.baseline * BASELINE_STEP + channel.feedback * channel.amplify_cm_error
    return charge / total


def feedback_factor(channel):
    feedback = channel.feedback + channel.coupling
    return feedback / (channel.island_amplify + channel.input_dm)


def loop_factor(channel):
    """Settled closed-loop share of the ideal charge gain, 1 / (1 + 1/(A0 beta))."""
    return 1 / (1 + 1 / (channel.open_loop_gain * feedback_factor(channel)))


def hold_ratio(channel):
    """Charge sharing of the bottom-plate T&H in hold, C_h / (C_h + C_bottom + 50 fF)."""
    return channel.hold / channel.hold_node


def output(channel, delta_c):
    """Held differential output for a cell difference delta_c (F)."""
    step = STEP - channel.autozero_cm_error
    delta_c = np.asarray(delta_c, dtype=float)
    charge = delta_c * (step - summing_node_shift(channel, delta_c))
    return charge / (channel.feedback + channel.coupling) * loop_factor(channel) * hold_ratio(channel)


def gain(channel):
    """Two-point slope between -25 and +25 fF, V/F."""
    return float((output(channel, FULL_SCALE) - output(channel, -FULL_SCALE)) / (2 * FULL_SCALE))


def line_residual(delta_c, values):
    """Residual of each point from the best-fit line, input-referred (F)."""
    delta_c = np.asarray(delta_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(delta_c) < 3 or len(delta_c) != len(values):
        raise MeasureError("a line fit needs three or more matched points")
    slope, intercept = np.polyfit(delta_c, values, 1)
    if not slope > 0:
        raise MeasureError(f"the transfer falls with the cell difference (slope {slope:.3g})")
    return (values - (slope * delta_c + intercept)) / slope


def nonlinearity_pct_fs(delta_c, values):
    """Largest residual from the best-fit line in percent of the span."""
    span = float(np.max(delta_c) - np.min(delta_c))
    return 100 * float(np.max(np.abs(line_residual(delta_c, values)))) / span


# Offset (1 sigma, input-referred, F)

def ota_offset_term(channel, sigma_vos):
    """Auto-zero leaves the OTA offset on the electrode charge, C_el Vos / 0.6 V."""
    return channel.electrode * sigma_vos / STEP


def baseline_mismatch_term(channel, sigma_relative):
    """Two baseline capacitors, each with relative sigma sigma_relative, stepped by VBH."""
    return math.sqrt(2) * sigma_relative * channel.baseline * BASELINE_STEP / STEP


def switch_charge_term(charges):
    """charges: sigma of the channel charge that each switch of one side leaves on its
    summing node (C). Both sides are independent."""
    return math.sqrt(2 * sum(charge ** 2 for charge in charges)) / STEP


def offset_total(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))


# Noise (rms, input-referred, differential, F)

def kelvin(temperature_c):
    return temperature_c + 273.15


def electrode_ktc(channel, temperature_c):
    """Precharge kT/C of both electrodes."""
    return math.sqrt(2 * BOLTZMANN * kelvin(temperature_c) * channel.electrode) / STEP


def spectrum_power(frequency, power):
    """Integral of a power density sampled at rising frequencies (trapezoids in f)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasureError("a power density must be finite and never negative")
    return float(np.trapezoid(power, frequency))


def autozero_frozen(channel, temperature_c, frequency, input_noise, autozero_loop):
    """Charge that S_az freezes on the summing nodes: the island's own kT/C, and the
    OTA's input noise as the unity-gain phase 1 loop passes it to the island. The slow
    part is read again at the end of phase 2 and cancels (weight 1 - cos 2 pi f T)."""
    island = channel.island_autozero + channel.input_dm
    passed = np.abs(autozero_loop / (1 + autozero_loop)) ** 2
    weight = 1 - np.cos(2 * math.pi * np.asarray(frequency) * AMPLIFY_PHASE_S)
    ota = island ** 2 * spectrum_power(frequency, np.asarray(input_noise) ** 2 * passed * weight)
    switches = 2 * BOLTZMANN * kelvin(temperature_c) * island
    return math.sqrt(switches + ota) / STEP


def amplify_noise(channel, frequency, input_noise, open_loop_gain):
    """OTA noise in phase 2: its input noise times the noise gain C_tot / Cf within the
    loop band, over the charge gain 0.6 V / Cf."""
    loop = np.asarray(open_loop_gain) * feedback_factor(channel)
    closed = np.abs(loop / (1 + loop)) ** 2
    total = channel.island_amplify + channel.input_dm
    return math.sqrt(spectrum_power(frequency, np.asarray(input_noise) ** 2 * closed)) * total / STEP


def hold_ktc(channel, temperature_c, channel_gain):
    """kT/C frozen on both T&H output nodes when S_b opens, over the channel gain (V/F)."""
    return math.sqrt(2 * BOLTZMANN * kelvin(temperature_c) / channel.hold_node) / channel_gain


def noise_total(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))


# Supply rejection

def output_common_mode(own, line_gains, tracking, pmos_lines):
    """Output common mode per volt of supply ripple. own: the OTA's gain from its supply
    with every bias line following ideally (PMOS lines with the supply, NMOS lines with
    ground). line_gains, tracking: per bias line, the OTA's gain from the line and the
    line's tracking of the supply. A PMOS line is ideal at 1, an NMOS line at 0."""
    total = np.asarray(own, dtype=complex)
    for line, line_gain in line_gains.items():
        ideal = 1.0 if line in pmos_lines else 0.0
        total = total + np.asarray(line_gain) * (np.asarray(tracking[line]) - ideal)
    return total


def summing_node_common_mode(channel, common_mode, input_charge, delta_c):
    """Summing-node common mode from the output common mode through Cf and from the
    charge the OTA pushes into its inputs (C per volt of supply), over the island."""
    total = channel.island_amplify + channel.input_cm + delta_c / 2
    return (channel.feedback * np.asarray(common_mode) + np.asarray(input_charge)) / total


def supply_to_output(channel, summing_common_mode, open_loop_gain, delta_c):
    """Differential output per volt of supply. The electrode difference turns the
    summing-node common mode into charge, which the loop puts on Cf."""
    loop = np.asarray(open_loop_gain) * feedback_factor(channel)
    charge_gain = 1 / (channel.feedback + channel.coupling) * loop / (1 + loop)
    return delta_c * np.asarray(summing_common_mode) * charge_gain


def rejection_db(differential):
    differential = np.abs(np.asarray(differential))
    if np.any(differential <= 0) or not np.all(np.isfinite(differential)):
        raise MeasureError("the supply reaches the output with no finite nonzero gain")
    return -20 * np.log10(differential)

"""Model bench: block runs, the channel model and its records at one corner."""

import csv
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from chemcap import measure, model, post
from chemcap.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
SEQUENCER_LIBRARY = os.path.join(ROOT, "build", "rtl", "sequencer.so")

NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter"
    r"|Unable to open input file|Message: .*(failed to|cannot open|mismatched)"
    r"|^Too (few|many) parameters for subcircuit|IC on non-existent node|measure.*failed",
    re.IGNORECASE | re.MULTILINE)


class Run:
    """Where the bench works and what signoff hands it."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.corner = environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"cannot read {path}")


def include_path(name, folder):
    if os.path.basename(name) == "sequencer.inc":
        return os.path.join(folder, "sequencer.inc")
    return name if os.path.isabs(name) else os.path.join(ROOT, name)


def sequencer_copy(folder):
    """benches/sequencer.inc with the sequencer library linked into the run folder.
    ngspice lowers the case of a path in a deck, so the link has a short lower-case name."""
    if not os.path.isfile(SEQUENCER_LIBRARY):
        raise MeasureError(f"{SEQUENCER_LIBRARY} is missing; run make rtl")
    link = os.path.join(folder, "sequencer.so")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(SEQUENCER_LIBRARY, link)
    with open(os.path.join(ROOT, "benches", "sequencer.inc")) as handle:
        text = handle.read()
    if "$ROOT/build/rtl/sequencer.so" not in text:
        raise MeasureError("benches/sequencer.inc no longer names $ROOT/build/rtl/sequencer.so")
    with open(os.path.join(folder, "sequencer.inc"), "w") as handle:
        handle.write(text.replace("$ROOT/build/rtl/sequencer.so", "./sequencer.so"))


def write_deck(run, name, inserted=()):
    """The deck benches/model/NAME.sp with signoff's header and cells after its title
    line, and the lines inserted in place of its '* (device operating points)' line."""
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        title, *body = handle.read().split("\n")
    lines = [title, f'.include "{run.header}"', f'.include "{run.netlist}"']
    for line in body:
        if line.strip() == "* (device operating points)":
            lines.extend(inserted)
            continue
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = include_path(match.group(1), run.folder)
            if os.path.basename(target) == "sequencer.inc":
                sequencer_copy(run.folder)
            line = f'.include "{target}"'
        lines.append(line)
    path = os.path.join(run.folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def ngspice_errors(text):
    return [line.strip()[:200] for line in text.split("\n") if NGSPICE_ERROR.search(line)]


def simulate(run, name, inserted=()):
    """Run one deck in the run folder; any ngspice error fails the bench."""
    deck = write_deck(run, name, inserted)
    log = os.path.join(run.folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run.folder, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = ngspice_errors(text)
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    return text


# Netlist

def subcircuit(netlist, name):
    """Instances of a subcircuit in the cells' netlist: (name, nodes, model, sizes)."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends", text)
    if not match:
        raise MeasureError(f"the cells' netlist has no subcircuit {name}")
    found = []
    for line in match.group(1).split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], [node.lower() for node in plain[:-1]], plain[-1].lower(), sizes))
    return found


def size(sizes, key):
    value = sizes.get(key)
    if value is None:
        raise MeasureError(f"a device has no {key}")
    return spice_number(value)


def spice_number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Kit mismatch coefficients

def kit_mismatch(pdk_root):
    """Threshold (V m) and current-factor (m) sigma coefficients of the sg13_lv devices,
    and the relative sigma of a 1 um2 MIM capacitor, from the kit's mismatch libraries."""
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    mos, mim = os.path.join(folder, "sg13g2_moslv_mismatch.lib"), os.path.join(folder, "capacitors_mod_mismatch.lib")
    try:
        with open(mos) as handle:
            mos_text = handle.read()
        with open(mim) as handle:
            mim_text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's mismatch library: {error}") from None
    coefficients = {}
    for kind in ("nmos", "pmos"):
        for part in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_lv_{kind}_{part}_mm\s*=\s*(\S+)", mos_text)
            if not match:
                raise MeasureError(f"{mos} lacks sg13g2_lv_{kind}_{part}_mm")
            coefficients[kind, part] = float(match.group(1)) * 1e-6
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", mim_text)
    if not match:
        raise MeasureError(f"{mim} lacks the agauss of cap_carea_mm")
    coefficients["mim"] = float(match.group(1)) * 1e-6
    return coefficients


def pelgrom(coefficient, width, length):
    return coefficient / math.sqrt(width * length)


# OTA offset from its operating point

def offset_devices(netlist):
    """The OTA devices whose mismatch reaches the input: the pair, the sinks on the
    folding nodes and the PMOS sources, by their nets. Cascodes and boosters are left out."""
    roles = []
    for name, nodes, kind, sizes in subcircuit(netlist, "ota"):
        if kind not in ("sg13_lv_nmos", "sg13_lv_pmos") or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        ends = {drain, source}
        if gate in ("xp", "xn"):
            role = "pair_" + gate
        elif gate in ("vbn", "cmg") and ends & {"fn", "fp"} and "vssa" in ends:
            role = "sink"
        elif gate == "vbp" and ends & {"pn", "pp"} and "vdda" in ends:
            role = "source"
        else:
            continue
        roles.append((name.lower(), role, kind[-4:], size(sizes, "w"), size(sizes, "l")))
    if not any(role == "pair_xp" for _, role, *_ in roles):
        raise MeasureError("found no input pair in the OTA's netlist")
    return roles


# Switch network parts of the offset model, by their nets, so that an extracted
# layout (devices renumbered, fingers and capacitor units apart) reads as the schematic
SWITCH_ROLES = {
    "az": ("sg13_lv_nmos", "p1", {"xp", "on"}),
    "pre": ("sg13_lv_pmos", "p1db", {"els", "vpre"}),
    "sh": ("sg13_lv_nmos", "p2", {"els", "xp"}),
}


def swnet_parts(netlist):
    """The area of the P-side baseline capacitor (every cap_cmim from XP to BP), and
    for each P-side switch of SWITCH_ROLES its fingers as (name, kind, w, l)."""
    instances = subcircuit(netlist, "swnet")
    area = sum(size(sizes, "w") * size(sizes, "l") for _, nodes, kind, sizes in instances
               if kind == "cap_cmim" and nodes[:2] == ["xp", "bp"])
    if not area > 0:
        raise MeasureError("found no baseline capacitor from XP to BP in the switch network")
    switches = {}
    for role, (model_name, gate, ends) in SWITCH_ROLES.items():
        fingers = [(name.lower(), kind, size(sizes, "w"), size(sizes, "l"))
                   for name, nodes, kind, sizes in instances
                   if kind == model_name and len(nodes) == 4 and nodes[1] == gate and {nodes[0], nodes[2]} == ends]
        if not fingers:
            raise MeasureError(f"found no {role} switch in the switch network")
        if len({length for *_, length in fingers}) != 1:
            raise MeasureError(f"the fingers of the {role} switch differ in length")
        switches[role] = fingers
    return area, switches


def switch_width(fingers):
    return sum(width for _, _, width, _ in fingers)


def passive_probe_lines(switches):
    """Gate capacitance of each switch, summed over its fingers: S_az and S_pre closed in
    the auto-zero copy x1, S_sh in the amplify copy x2."""
    lines = []
    for role, instance in (("az", "x1"), ("pre", "x1"), ("sh", "x2")):
        probes = [f"@n.{instance}.{name}.n{kind}[cgg]" for name, kind, _, _ in switches[role]]
        lines += [f"let cgg_{role} = {' + '.join(probes)}",
                  f'echo "cgg_{role} = $&cgg_{role}" >> passives.txt']
    return lines


def operating_point_lines(devices, instance="xamp.xota"):
    lines = []
    for name, _, kind, _, _ in devices:
        probe = f"@n.{instance}.{name}.nsg13_lv_{kind}"
        lines += [f"let gm_probe = {probe}[gm]", f"let id_probe = {probe}[ids]",
                  f'echo "gm_{name} = $&gm_probe" >> loads_devices.txt',
                  f'echo "id_{name} = $&id_probe" >> loads_devices.txt']
    return lines


def ota_sigma_vos(devices, points, mismatch):
    """Input-referred offset sigma: each device's threshold and current-factor draws,
    as currents at its drain, over the transconductance of one side of the pair."""
    def figure(name):
        if name not in points:
            raise MeasureError(f"loads_devices.txt lacks {name}")
        return abs(points[name])

    pair = sum(figure("gm_" + name) for name, role, *_ in devices if role == "pair_xp")
    if not pair > 0:
        raise MeasureError("the input pair has no transconductance")
    variance = 0.0
    for name, role, kind, width, length in devices:
        threshold = pelgrom(mismatch[kind, "delvto"], width, length)
        factor = pelgrom(mismatch[kind, "factuo"], width, length)
        variance += (figure("gm_" + name) * threshold) ** 2 + (figure("id_" + name) * factor) ** 2
    return math.sqrt(variance) / pair


# Block results

def figures(run, name, needed):
    found = measure.read_figures(os.path.join(run.folder, name))
    missing = [figure for figure in needed if figure not in found]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)}")
    bad = [figure for figure in needed if not math.isfinite(found[figure])]
    if bad:
        raise MeasureError(f"{name}: {', '.join(bad)} is not a number")
    return found


def complex_column(data, name):
    return measure.column(data, name + "_re") + 1j * measure.column(data, name + "_im")


def spectrum(run, name, columns):
    data = measure.read_wrdata(os.path.join(run.folder, name))
    frequency = measure.column(data, "frequency")
    return frequency, {column: complex_column(data, column) for column in columns}


def positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} is {value:.4g}, not a positive capacitance")
    return value


def mean_of_sides(found, name):
    return positive(name, (found[name + "_p"] + found[name + "_n"]) / 2)


PASSIVES = ("cgg_az", "cgg_pre", "cgg_sh", "c_el_pair", "c_b_p", "c_b_n", "c_az_p", "c_az_n",
            "c_amp_p", "c_amp_n", "c_fb_p", "c_fb_n", "c_h_p", "c_h_n", "c_out_p", "c_out_n")
LOADS = ("ocm_phi2_v", "xcm_phi1_v", "c_in_dm", "c_in_cm", "c_xo")


def channel_of(passives, loads, open_loop_gain):
    return model.Channel(
        electrode=positive("c_el_pair", passives["c_el_pair"] / 2),
        baseline=mean_of_sides(passives, "c_b"),
        feedback=mean_of_sides(passives, "c_fb"),
        island_amplify=mean_of_sides(passives, "c_amp"),
        island_autozero=mean_of_sides(passives, "c_az"),
        input_dm=positive("c_in_dm", loads["c_in_dm"]),
        input_cm=positive("c_in_cm", loads["c_in_cm"]),
        coupling=loads["c_xo"],
        hold=mean_of_sides(passives, "c_h"),
        hold_node=mean_of_sides(passives, "c_out"),
        open_loop_gain=open_loop_gain,
        autozero_cm_error=loads["xcm_phi1_v"] - 0.35,
        amplify_cm_error=loads["ocm_phi2_v"] - 0.6,
    )


def low_frequency_gain(frequency, gain):
    """A0: the open-loop gain at its lowest frequency, which must lie below 100 Hz."""
    if frequency[0] > 100 or abs(gain[0].imag) > 0.05 * abs(gain[0].real) or not gain[0].real > 1:
        raise MeasureError(f"the open-loop gain at {frequency[0]:.3g} Hz is {gain[0]:.4g}, not a flat A0")
    return float(gain[0].real)


def on_grid(frequency, values, grid):
    """values at the frequencies of grid, which must all be in frequency."""
    picked = []
    for point in grid:
        index = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
        if len(index) != 1:
            raise MeasureError(f"no gain point at {point:.4g} Hz")
        picked.append(values[index[0]])
    return np.array(picked)


# Transistor-level gain

def transistor_gain(run):
    """Two-point slope of conversions 1 (-25 fF) and 2 (+25 fF), V/F."""
    data = post.load(run.folder, "conversions.dat")
    readings = post.readings_of(data)
    if len(readings) < 2:
        raise MeasureError(f"{len(readings)} held readings, conversions 1 and 2 are read")
    low, high = readings[0][1], readings[1][1]
    slope = (high - low) / (2 * model.FULL_SCALE)
    if not slope > 0:
        raise MeasureError(f"+25 fF reads {high * 1e3:.2f} mV against {low * 1e3:.2f} mV at -25 fF")
    return slope, low, high


# Records

def write_record(folder, name, corner, header, rows):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w", newline="") as handle:
        handle.write(f"# generated by the channel model (chemcap.model) at corner {corner}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header.split(","))
        writer.writerows(rows)


PMOS_LINES = ("vbp", "vbpc")
BIAS_LINES = ("vbp", "vbpc", "vbn", "vbnc")
RECORD_POINTS = 201
PSRR_GRID = np.logspace(4, 7, 61)
CHECK_CAPACITANCE = 10e-15


def evaluate(run, mismatch):
    """Every figure and record of the model from the block runs, and the transistor gain."""
    parameters = []

    def keep(name, value, unit, source):
        parameters.append((name, value, unit, source))
        return value

    # gain
    passives = figures(run, "passives.txt", PASSIVES)
    loads = figures(run, "loads.txt", LOADS)
    frequency, found = spectrum(run, "amplifier_gain.dat", ["gain"])
    open_loop = found["gain"]
    channel = channel_of(passives, loads, low_frequency_gain(frequency, open_loop))
    sources = {
        "electrode": ("fF", "passives, phase 1 AC from VPRE, 25 fF of cells"),
        "baseline": ("fF", "passives, phase 1 AC from VBH onto the summing node"),
        "feedback": ("fF", "passives, phase 2 AC from the summing node to the opposite output"),
        "island_amplify": ("fF", "passives, phase 2 AC on the summing node, switch network"),
        "island_autozero": ("fF", "passives, phase 1 AC on the summing node, switch network"),
        "input_dm": ("fF", "loads, OTA input with its outputs held, differential"),
        "input_cm": ("fF", "loads, OTA input with its outputs held, common mode"),
        "coupling": ("fF", "loads, OTA outputs driven, charge into the held inputs"),
        "hold": ("fF", "passives, T&H AC from the tracked input"),
        "hold_node": ("fF", "passives, T&H AC on the output node with its ADC load"),
    }
    for name, (unit, source) in sources.items():
        keep(name, getattr(channel, name) * 1e15, unit, source)
    keep("open_loop_gain_db", 20 * math.log10(channel.open_loop_gain), "dB",
         f"amplifier, AC at {frequency[0]:.0f} Hz")
    keep("autozero_cm_error", channel.autozero_cm_error * 1e3, "mV", "loads, corebed phase 1 operating point")
    keep("amplify_cm_error", channel.amplify_cm_error * 1e3, "mV", "loads, OTA phase 2 operating point")

    model_gain = model.gain(channel)
    delta = np.linspace(-model.FULL_SCALE, model.FULL_SCALE, RECORD_POINTS)
    transfer = model.output(channel, delta)
    residual = model.line_residual(delta, transfer)
    transfer_rows = [(f"{d * 1e15:.2f}", f"{v * 1e3:.5f}", f"{r * 1e15:.5f}")
                     for d, v, r in zip(delta, transfer, residual)]

    # offset
    baseline_area, switches = swnet_parts(run.netlist)
    devices = offset_devices(run.netlist)
    points = measure.read_figures(os.path.join(run.folder, "loads_devices.txt"))
    sigma_vos = keep("ota_sigma_vos", ota_sigma_vos(devices, points, mismatch) * 1e3, "mV",
                     "loads, gm and ids of the OTA pair, sinks and sources with the kit's coefficients") * 1e-3
    # the units draw apart, so the baseline's sigma is that of their whole area
    baseline_sigma = mismatch["mim"] / math.sqrt(baseline_area)
    keep("baseline_sigma", baseline_sigma * 100, "%", "kit MIM mismatch over the area of the P-side C_b")
    charges = []
    for role, share in (("az", 0.5), ("pre", 0.5), ("sh", 1.0)):
        fingers = switches[role]
        kind, length = fingers[0][1], fingers[0][3]
        threshold = pelgrom(mismatch[kind[-4:], "delvto"], switch_width(fingers), length)
        charges.append(share * passives["cgg_" + role] * threshold)
    offset_terms = {
        "ota": model.ota_offset_term(channel, sigma_vos),
        "baseline": model.baseline_mismatch_term(channel, baseline_sigma),
        "switch_charge": model.switch_charge_term(charges),
    }
    offset_sigma = model.offset_total(*offset_terms.values())

    # noise, at the temperature of the noise runs
    temperature = figures(run, "noise.txt", ("temp_c",))["temp_c"]
    data = measure.read_wrdata(os.path.join(run.folder, "noise_input.dat"))
    noise_frequency, input_noise = measure.column(data, "frequency"), measure.column(data, "inoise")
    gain_frequency, found = spectrum(run, "noise_gain.dat", ["gain"])
    loop_frequency, loop = spectrum(run, "noise_loop.dat", ["loop"])
    hot_gain = on_grid(gain_frequency, found["gain"], noise_frequency)
    autozero_loop = on_grid(loop_frequency, loop["loop"], noise_frequency)
    keep("noise_temperature", temperature, "C", "noise, .temp of the noise runs")
    keep("input_noise_1mhz", float(np.interp(6, np.log10(noise_frequency), input_noise)) * 1e9, "nV/rtHz",
         "noise, .noise of the OTA in phase 2, differential input")
    crossing = np.flatnonzero(np.abs(autozero_loop) < 1)
    if len(crossing) == 0:
        raise MeasureError("the auto-zero loop gain never falls below unity")
    keep("autozero_loop_unity", loop_frequency[crossing[0]] / 1e6, "MHz", "noise, phase 1 loop gain of corebed")
    noise_terms = {
        "electrode_ktc": model.electrode_ktc(channel, temperature),
        "az_frozen": model.autozero_frozen(channel, temperature, noise_frequency, input_noise, autozero_loop),
        "amplify": model.amplify_noise(channel, noise_frequency, input_noise, hot_gain),
        "tnh_ktc": model.hold_ktc(channel, temperature, model_gain),
    }
    noise_terms["total"] = model.noise_total(*noise_terms.values())

    # supply rejection at full scale, the PSRR bench's condition
    supply_frequency, tracking = spectrum(run, "amplifier_supply.dat", BIAS_LINES)
    if len(supply_frequency) != len(PSRR_GRID) or not np.allclose(supply_frequency, PSRR_GRID, rtol=1e-6):
        raise MeasureError("amplifier_supply.dat is not on 61 points from 10 kHz to 10 MHz")
    own = spectrum(run, "supply_vdda.dat", ["ocm", "iin", "check"])
    lines = {line: spectrum(run, f"supply_{line}.dat", ["ocm", "iin"]) for line in BIAS_LINES}
    for name, (grid, _) in [("vdda", own), *lines.items()]:
        if len(grid) != len(PSRR_GRID) or not np.allclose(grid, PSRR_GRID, rtol=1e-6):
            raise MeasureError(f"supply_{name}.dat is not on the grid of amplifier_supply.dat")
    omega = 2j * math.pi * PSRR_GRID
    check = own[1]["check"] / omega
    if not np.allclose(check, CHECK_CAPACITANCE, rtol=1e-3, atol=0):
        raise MeasureError(f"the 10 fF check of supply.sp reads {check[0].real * 1e15:.4g} fF, "
                           "so the input current is read with the wrong sign or scale")
    common_mode = model.output_common_mode(own[1]["ocm"], {line: lines[line][1]["ocm"] for line in BIAS_LINES},
                                           tracking, PMOS_LINES)
    input_charge = model.output_common_mode(own[1]["iin"] / omega,
                                            {line: lines[line][1]["iin"] / omega for line in BIAS_LINES},
                                            tracking, PMOS_LINES)
    summing = model.summing_node_common_mode(channel, common_mode, input_charge, model.FULL_SCALE)
    differential = model.supply_to_output(channel, summing, on_grid(frequency, open_loop, PSRR_GRID),
                                          model.FULL_SCALE)
    psrr = model.rejection_db(differential)
    at_1mhz = int(np.argmin(np.abs(PSRR_GRID - 1e6)))
    keep("vbp_tracking_1mhz", abs(tracking["vbp"][at_1mhz]), "V/V", "amplifier, AC from VDDA with the OTA as load")
    keep("output_cm_1mhz", abs(common_mode[at_1mhz]), "V/V", "supply and amplifier, composed")
    keep("input_charge_1mhz", abs(input_charge[at_1mhz]) * 1e15, "fC/V", "supply and amplifier, composed")

    # transistor-level gain
    slope, low, high = transistor_gain(run)
    print(f"transistor readings: {low * 1e3:+.3f} mV at -25 fF, {high * 1e3:+.3f} mV at +25 fF")
    print(f"model readings: {float(model.output(channel, -model.FULL_SCALE)) * 1e3:+.3f} mV, "
          f"{float(model.output(channel, model.FULL_SCALE)) * 1e3:+.3f} mV")
    for name, value in offset_terms.items():
        print(f"offset term {name}: {value * 1e15:.4f} fF rms")

    results = {
        "gain_match_pct": 100 * (model_gain / slope - 1),
        "nl_pct_fs": model.nonlinearity_pct_fs(delta, transfer),
        "model_gain_mv_per_ff": model_gain * 1e-12,
        "transistor_gain_mv_per_ff": slope * 1e-12,
        "model_noise_ff_rms": noise_terms["total"] * 1e15,
        "model_psrr_db": float(psrr[at_1mhz]),
        "model_offset_sigma_ff": offset_sigma * 1e15,
        "delta_mv": model.summing_node_shift(channel, 0.0) * 1e3,
    }
    records = {
        "transfer.csv": ("delta_c_ff,out_mv,residual_ff", transfer_rows),
        "psrr.csv": ("freq_hz,psrr_db", [(f"{f:.6g}", f"{p:.3f}") for f, p in zip(PSRR_GRID, psrr)]),
        "noise_budget.csv": ("term,noise_ff_rms", [(name, f"{value * 1e15:.5f}") for name, value in noise_terms.items()]),
        "parameters.csv": ("name,value,unit,source",
                           [(name, f"{value:.6g}", unit, source) for name, value, unit, source in parameters]),
    }
    return results, records


def run_blocks(run):
    simulate(run, "passives", passive_probe_lines(swnet_parts(run.netlist)[1]))
    simulate(run, "amplifier")
    simulate(run, "supply")
    stale = os.path.join(run.folder, "loads_devices.txt")
    if os.path.exists(stale):
        os.remove(stale)
    simulate(run, "loads", operating_point_lines(offset_devices(run.netlist)))
    simulate(run, "noise")
    simulate(run, "conversions")


def main():
    start = time.time()
    try:
        run = Run()
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise MeasureError("PDK_ROOT is not set")
        mismatch = kit_mismatch(pdk_root)
        run_blocks(run)
        results, records = evaluate(run, mismatch)
        folder = os.path.join(run.folder, "records")
        for name, (header, rows) in records.items():
            write_record(folder, name, run.corner, header, rows)
    except MeasureError as failure:
        print(f"chemcap.model_bench: {failure}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"model bench took {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

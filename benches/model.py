#!/usr/bin/env python3
"""Model testbench: the blocks' parameters, the model's threshold, its noise and one whole-sensor trip."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import hemtrip_model as model  # noqa: E402

DECKS = Path(__file__).with_name("model")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)
POINT = re.compile(r"^point (\w+)$")
VALUE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})$")
PLACEHOLDER = re.compile(r"@[A-Z]+@")

# Values that the decks print for each kind of point
POINT_KEYS = {
    "reference": ("reference_now", "supply_now"),
    "comparator": ("x_rising", "x_falling"),
    "domain": ("x_held", "domain", "switch", "calsrc", "copy", "iref", "sense_voltage"),
    "setting": ("setting_now", "x_held", "dac", "iref"),
    "calibration": ("switch", "calsrc", "dac", "copy", "iref", "sense_voltage"),
    "noise": ("output_noise", "gain", "domain"),
}
# Codes whose threshold the blocks deck visits with its own VCASN. Each change
# of code costs an operating point found by gmin stepping, about a second, so
# the model interpolates between these.
DOMAIN_CODES = (1, 2, 3, 4, 6, 8, 12, 16, 24, 31)

# DAC settings (code, trim): trim bits alone at code 8, then code bits alone at
# midscale, then code 31 at X and one step higher for the DAC's conductance.
# The domain settings follow, each code at midscale with the domain at its
# threshold, twice, with X at the reference and one step higher.
MIDSCALE = 32
TRIM_SETTINGS = [(8, 0)] + [(8, 1 << bit) for bit in range(model.TRIM_BITS - 1)] + [(8, 63), (8, MIDSCALE)]
CODE_SETTINGS = [(1 << bit, MIDSCALE) for bit in range(model.CODE_BITS) if 1 << bit != 8]
SETTINGS = TRIM_SETTINGS + CODE_SETTINGS + [(31, MIDSCALE), (31, MIDSCALE)]
DOMAIN_SETTINGS = [(code, MIDSCALE) for code in DOMAIN_CODES for _ in range(2)]
DAC_CURRENT = 32e-6
PINS = ([(f"code{bit}", 0, bit) for bit in range(model.CODE_BITS)]
        + [(f"trim{bit}", 1, bit) for bit in range(model.TRIM_BITS)])


# Decks

def setting_sources(settings):
    """One source a code or trim pin, following the settings index in straight lines between settings."""
    lines = []
    for pin, field, bit in PINS:
        table = ", ".join(f"{index}, {(setting[field] >> bit) & 1}" for index, setting in enumerate(settings))
        lines.append(f"b{pin} {pin} 0 v = vdd*pwl(v(setting), {table})")
    return "\n".join(lines)


def table(points):
    return ", ".join(f"{index:g}, {value:.6g}" for index, value in points)


def step_table():
    """X's step against the settings index: one step in the last DAC setting and in every second domain setting."""
    last = len(SETTINGS) - 1
    points = [(-1, 0), (last - 1, 0), (last, 1), (last + 0.5, 0)]
    points += [(len(SETTINGS) + index, index % 2) for index in range(len(DOMAIN_SETTINGS))]
    points.append((len(SETTINGS) + len(DOMAIN_SETTINGS), 0))
    return table(points)


def domain_table():
    """Domain current against the settings index: the DAC's current in its settings, each code's threshold after."""
    points = [(0, DAC_CURRENT), (len(SETTINGS) - 1, DAC_CURRENT)]
    points += [(len(SETTINGS) + index, model.THRESHOLD_STEP * code) for index, (code, _) in enumerate(DOMAIN_SETTINGS)]
    return table(points)


def expand(path, netlist_cells):
    """The file's text with its includes inlined, less the subcircuits that the netlist defines."""
    lines = []
    skipping = False
    for line in path.read_text().split("\n"):
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if include:
            lines.append(expand((path.parent / include.group(1)).resolve(), netlist_cells))
            continue
        start = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if start and start.group(1).lower() in netlist_cells:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and re.match(r"(?i)^\.ends\b", line):
            skipping = False
    return "\n".join(lines)


def deck(template, header, netlist_path, netlist_text, fills):
    """A whole deck: the template's title, the header, the netlist and the template's body, filled."""
    cells = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    title, body = expand(template, cells).split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for name, value in fills.items():
        body = body.replace(f"@{name}@", str(value))
    if left := PLACEHOLDER.search(body):
        raise ValueError(f"{template.name} holds {left.group(0)}, which nothing fills")
    return f"{title}\n{header}\n.include {netlist_path}\n{body}\n.end\n"


def inner_node(netlist_text, instance, block, net):
    """Name of a net of a block inside hemtrip_core, whose extraction names it xBLOCK_NET."""
    flat = f"x{block}_{net}"
    if re.search(rf"(?i)\b{flat}\b", netlist_text):
        return f"{instance}.{flat}"
    return f"{instance}.x{block}.{net}"


# Parsing

def points(log):
    """Kind and values of every point in a log; a failed simulation raises."""
    if failure := FAILURE.search(log):
        raise ValueError(f"ngspice failed: {failure.group(0).strip()}")
    found = []
    for line in log.splitlines():
        line = line.strip()
        if start := POINT.match(line):
            found.append((start.group(1), {}))
        elif found and (value := VALUE.match(line)):
            found[-1][1][value.group(1)] = float(value.group(2))
    return found


def select(found, kind, count):
    """Exactly count points of one kind, each with every value it must have."""
    chosen = [values for name, values in found if name == kind]
    if len(chosen) != count:
        raise ValueError(f"ngspice printed {len(chosen)} points of kind {kind}, not {count}")
    for values in chosen:
        missing = [key for key in POINT_KEYS[kind] if key not in values or not np.isfinite(values[key])]
        if missing:
            raise ValueError(f"a point of kind {kind} lacks {', '.join(missing)}")
    return chosen


def figure(log, name):
    """One figure that a deck prints as 'name = number'; a failed simulation or a missing figure raises."""
    if failure := FAILURE.search(log):
        raise ValueError(f"ngspice failed: {failure.group(0).strip()}")
    match = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
    if not match:
        raise ValueError(f"ngspice printed no {name}")
    return float(match.group(1))


def parameters(found):
    """Model parameters from the points of the blocks deck."""
    reference = select(found, "reference", 1)[0]
    comparator = select(found, "comparator", 1)[0]
    domain = select(found, "domain", 2 * len(DOMAIN_CODES))
    settings = select(found, "setting", len(SETTINGS))
    calibration = select(found, "calibration", 1)[0]

    for index, values in enumerate(settings):
        if round(values["setting_now"]) != index:
            raise ValueError(f"setting {index} came out as {values['setting_now']}")
    held, stepped = domain[0::2], domain[1::2]
    for code, values in zip(DOMAIN_CODES, held):
        if abs(values["domain"] - model.THRESHOLD_STEP * code) > 1e-12:
            raise ValueError(f"the domain point of code {code} is at {values['domain']} A")

    def dac(code, trim):
        return settings[SETTINGS.index((code, trim))]["dac"]

    iref = settings[SETTINGS.index((8, MIDSCALE))]["iref"]
    unit_gain = dac(8, 0) / (8 * iref / 4 * model.TRIM_BASE)
    lsb = 8 * iref / 4 * unit_gain * model.TRIM_LSB
    trim_weights = tuple((dac(8, 1 << bit) - dac(8, 0)) / lsb for bit in range(model.TRIM_BITS))
    unit = dac(8, MIDSCALE) / 8
    code_weights = tuple(dac(1 << bit, MIDSCALE) / unit for bit in range(model.CODE_BITS))
    last, before = settings[-1], settings[-2]
    dac_conductance = -(last["dac"] - before["dac"]) / (last["x_held"] - before["x_held"]) / sum(code_weights)

    sense = np.array([values["switch"] + values["calsrc"] for values in held])
    copy = np.array([values["copy"] for values in held])
    copy_conductance = np.array([(up["copy"] - down["copy"]) / (up["x_held"] - down["x_held"])
                                 for down, up in zip(held, stepped)])
    return model.Parameters(
        iref=iref,
        calibration_source_error=calibration["calsrc"] / (model.CALIBRATION_RATIO * iref) - 1,
        calibration_leak=calibration["switch"],
        unit_gain=unit_gain,
        trim_weights=trim_weights,
        code_weights=code_weights,
        dac_calibration_shift=calibration["dac"] / dac(8, MIDSCALE) - 1,
        dac_conductance=dac_conductance,
        domain=np.array([values["domain"] for values in held]),
        sense=sense,
        copy=copy,
        copy_conductance=copy_conductance,
        comparator_reference=reference["reference_now"],
        comparator_rising=comparator["x_rising"],
        comparator_falling=comparator["x_falling"],
    )


def noise_figure(found):
    """Comparator noise referred to the domain current, rms in nA."""
    noise = select(found, "noise", 1)[0]
    if noise["gain"] <= 0:
        raise ValueError("the noise analysis gives no gain from the domain current")
    return 1e9 * noise["output_noise"] / noise["gain"]


def agreement(model_trip, transistor_trip):
    return 100 * (model_trip / transistor_trip - 1)


# Printing

def parameter_lines(values):
    """The model's parameters, one 'name = number' a line, currents referred as named."""
    lines = [
        f"iref_na = {1e9 * values.iref:.4f}",
        f"calibration_source_error_pct = {100 * values.calibration_source_error:.4f}",
        f"calibration_leak_na = {1e9 * values.calibration_leak:.4f}",
        f"unit_error_pct = {100 * (values.unit_gain - 1):.4f}",
    ]
    lines += [f"trim_weight_{1 << bit}_lsb = {weight:.4f}" for bit, weight in enumerate(values.trim_weights)]
    lines += [f"code_weight_{1 << bit}_units = {weight:.5f}" for bit, weight in enumerate(values.code_weights)]
    lines.append(f"dac_calibration_shift_pct = {100 * values.dac_calibration_shift:.4f}")
    lines.append(f"dac_conductance_ns_per_unit = {1e9 * values.dac_conductance:.5f}")
    errors = model.mirror_errors(values)
    leak = values.sense - values.domain
    for code, error, current, conductance in zip(DOMAIN_CODES, errors, leak, values.copy_conductance):
        lines.append(f"mirror_error_code_{code}_pct = {100 * error:.4f}")
        lines.append(f"sense_leak_code_{code}_na = {1e9 * current:.4f}")
        lines.append(f"copy_conductance_code_{code}_ns = {1e9 * conductance:.4f}")
    lines += [
        f"comparator_reference_v = {values.comparator_reference:.6f}",
        f"comparator_rising_v = {values.comparator_rising:.6f}",
        f"comparator_falling_v = {values.comparator_falling:.6f}",
    ]
    # Offset and hysteresis at code 8, referred to the domain current
    referred = model.SENSE_RATIO * (1 + model.mirror_error(model.THRESHOLD_STEP * 8, values))
    lines.append(f"comparator_offset_na = {1e9 * referred * model.comparator_offset(8, values):.4f}")
    lines.append(f"comparator_hysteresis_na = {1e9 * referred * model.comparator_hysteresis(8, values):.4f}")
    return lines


def run(folder, name, text):
    path = folder / f"model_{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode:
        raise SystemExit(f"error: ngspice exited {done.returncode} in {path}")
    return log


def main(arguments):
    """The whole bench, or with the argument 'blocks' the blocks deck and the model alone, or with 'code1'
    the blocks deck, the model and a whole-sensor trip at code 1."""
    if arguments not in ([], ["blocks"], ["code1"]):
        raise SystemExit(f"error: unknown arguments {' '.join(arguments)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    blocks_fills = {"SETTINGS": setting_sources(SETTINGS + DOMAIN_SETTINGS), "LAST": len(SETTINGS) - 1,
                    "DOMAIN_FIRST": len(SETTINGS), "DOMAIN_LAST": len(SETTINGS) + len(DOMAIN_SETTINGS) - 1,
                    "STEP_TABLE": step_table(), "DOMAIN_TABLE": domain_table(),
                    "MIDSCALE": SETTINGS.index((8, MIDSCALE)), "REF": inner_node(netlist, "xcore", "comparator", "ref")}
    noise_fills = {"REF": inner_node(netlist, "xsensor.xcore", "comparator", "ref"), "X": "xsensor.x"}

    try:
        blocks_log = run(folder, "blocks", deck(DECKS / "blocks.sp", header, netlist_path, netlist, blocks_fills))
        values = parameters(points(blocks_log))
        trim = model.calibrate(values)
        errors = model.code_errors(values)
        low_errors = model.code_errors(values, model.LOW_CODES)
        model_trip = model.trip_current(8, trim, values)
        if arguments == ["code1"]:
            code1_log = run(folder, "trip_code1", deck(DECKS / "trip_code1.sp", header, netlist_path, netlist, {}))
            transistor_code1 = 1e-6 * figure(code1_log, "trip_ua")
            transistor_code1_trim = figure(code1_log, "trim_found")
            model_code1 = model.trip_current(1, trim, values)
        if not arguments:
            noise_log = run(folder, "noise", deck(DECKS / "noise.sp", header, netlist_path, netlist, noise_fills))
            noise_na = noise_figure(points(noise_log))
            trip_log = run(folder, "trip", deck(DECKS / "trip.sp", header, netlist_path, netlist, {}))
            transistor_trip = 1e-6 * figure(trip_log, "trip_ua")
            transistor_trim = figure(trip_log, "trim_found")
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None

    for line in parameter_lines(values):
        print(line)
    for code, error in {**low_errors, **errors}.items():
        print(f"model_error_code_{code}_pct = {error:.4f}")
    print(f"trim_model = {trim}")
    print(f"threshold_model_ua = {1e6 * model_trip:.4f}")
    print(f"code_error_pct = {model.signed_worst(errors.values()):.4f}")
    print(f"low_code_error_pct = {model.signed_worst(low_errors.values()):.4f}")
    if arguments == ["code1"]:
        print(f"trim_transistors = {transistor_code1_trim:.0f}")
        print(f"threshold_model_code1_ua = {1e6 * model_code1:.4f}")
        print(f"threshold_transistors_code1_ua = {1e6 * transistor_code1:.4f}")
        print(f"code1_error_pct = {100 * (transistor_code1 / model.THRESHOLD_STEP - 1):.4f}")
        print(f"agreement_code1_pct = {agreement(model_code1, transistor_code1):.4f}")
    if arguments:
        return
    print(f"trim_transistors = {transistor_trim:.0f}")
    print(f"threshold_transistors_ua = {1e6 * transistor_trip:.4f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print("note: noise_na is an estimate from ngspice .noise, the noise at the comparator's input X from 1 Hz "
          "to 1 GHz over the gain from the domain current to X, at the code-8 trip with midscale trim")
    print(f"noise_na = {noise_na:.4f}")
    print(f"agreement_pct = {agreement(model_trip, transistor_trip):.4f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

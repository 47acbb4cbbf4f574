import math
import pathlib
import subprocess

import numpy as np

from sirocco import linearity as lin

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["model/sirocco_model_tb.sv", "model/sirocco_model.sv", "rtl/sirocco_ctrl.sv"]

COMPARATORS = 23
TAPS = 257
SAMPLER_LEVELS = 5
OFFSET_POINTS = 8
HOLD_CAPACITANCE_F = 2.1e-12
ISOLATION_CAPACITANCE_F = 92e-15

# LINEARITY RECORDS
RAMP_MARGIN_LSB = 4             # beyond each reference
RAMP_STEPS_PER_LSB = 64
SINE_SAMPLES = 8192
SINE_CYCLES = 127               # prime, 3.88 kHz at 250 kS/s
SINE_LEVEL_DBFS = -1.0
SINE_WARM_UP = 8                # the sine's last samples, converted first and dropped

SCALARS = ["temperature_c", "vrefn_v", "vrefp_v", "comparator_noise_v"]
LEVEL_LISTS = ["sampler_levels_v", "tracking_tau_s", "pedestal_v", "droop_v_per_s"]
CAPACITANCES = {"hold_capacitance_f": HOLD_CAPACITANCE_F,
                "isolation_capacitance_f": ISOLATION_CAPACITANCE_F}
COMPARATOR_KEYS = ["raw_v", "step_v", "code", "levels_v", "offset_v"]


class ModelError(Exception):
    """The model could not be set up or run, or gave no usable result."""


# PARAMETER FILE

def _number(value, name):
    if isinstance(value, (bool, str, bytes)):
        raise ModelError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def _read_number(text, name):
    try:
        return _number(float(text), name)
    except ValueError:
        raise ModelError(f"{name} is not a number: {text!r}") from None


def _numbers(values, count, name):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name} is not a list")
    if count is not None and len(values) != count:
        raise ModelError(f"{name} has {len(values)} values, not {count}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _rising(values, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ModelError(f"{name} must rise")


def _entry(mapping, key, where):
    try:
        return mapping[key]
    except KeyError:
        raise ModelError(f"{where} has no {key}") from None


def _comparator_lines(index, comparator):
    where = f"comparator {index}"
    if not isinstance(comparator, dict):
        raise ModelError(f"{where} is not a dict")
    unknown = set(comparator) - set(COMPARATOR_KEYS)
    if unknown:
        raise ModelError(f"{where} has unknown entries {sorted(unknown)}")
    raw = _number(_entry(comparator, "raw_v", where), f"{where} raw_v")
    step = _number(_entry(comparator, "step_v", where), f"{where} step_v")
    if step <= 0:
        raise ModelError(f"{where} step_v must be positive")
    code = _entry(comparator, "code", where)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise ModelError(f"{where} code must be a whole number in 0..127")
    levels = _numbers(_entry(comparator, "levels_v", where), None, f"{where} levels_v")
    offsets = _numbers(_entry(comparator, "offset_v", where), len(levels), f"{where} offset_v")
    if not 1 <= len(levels) <= OFFSET_POINTS:
        raise ModelError(f"{where} gives {len(levels)} levels, not 1 to {OFFSET_POINTS}")
    _rising(levels, f"{where} levels_v")
    pairs = " ".join(f"{level!r} {offset!r}" for level, offset in zip(levels, offsets))
    return [f"raw_v {index} {raw!r}",
            f"step_v {index} {step!r}",
            f"code {index} {int(code)}",
            f"trimmed_offset_v {index} {pairs}"]


def write_parameters(path, parameters):
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a dict")
    known = SCALARS + LEVEL_LISTS + list(CAPACITANCES) + ["tap_error_v", "comparators"]
    unknown = set(parameters) - set(known)
    if unknown:
        raise ModelError(f"unknown parameters {sorted(unknown)}")

    scalars = {name: _number(_entry(parameters, name, "parameters"), name) for name in SCALARS}
    if scalars["temperature_c"] < -273.15:
        raise ModelError("temperature_c lies below absolute zero")
    if scalars["vrefp_v"] <= scalars["vrefn_v"]:
        raise ModelError("vrefp_v must lie above vrefn_v")
    if scalars["comparator_noise_v"] < 0:
        raise ModelError("comparator_noise_v must not be negative")
    capacitances = {name: _number(parameters.get(name, default), name)
                    for name, default in CAPACITANCES.items()}
    if min(capacitances.values()) <= 0:
        raise ModelError("capacitances must be positive")

    levels = {name: _numbers(_entry(parameters, name, "parameters"), SAMPLER_LEVELS, name)
              for name in LEVEL_LISTS}
    _rising(levels["sampler_levels_v"], "sampler_levels_v")
    if min(levels["tracking_tau_s"]) <= 0:
        raise ModelError("tracking_tau_s must be positive")
    tap_errors = _numbers(_entry(parameters, "tap_error_v", "parameters"), TAPS, "tap_error_v")
    if tap_errors[0] != 0 or tap_errors[-1] != 0:
        raise ModelError("taps 0 and 256 are the references and carry no error")
    comparators = _entry(parameters, "comparators", "parameters")
    if not isinstance(comparators, (list, tuple)) or len(comparators) != COMPARATORS:
        raise ModelError(f"comparators must be a list of {COMPARATORS}")

    lines = ["# SI units"]
    lines += [f"{name} {value!r}" for name, value in scalars.items()]
    lines += [f"{name} {value!r}" for name, value in capacitances.items()]
    lines += ["", "# SAMPLER"]
    lines += [f"{name} " + " ".join(repr(value) for value in values)
              for name, values in levels.items()]
    lines += ["", "# LADDER", "tap_error_v " + " ".join(repr(value) for value in tap_errors)]
    lines += ["", "# COMPARATORS"]
    for index, comparator in enumerate(comparators):
        lines += _comparator_lines(index, comparator)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def _reference_levels(path):
    found = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] in ("vrefn_v", "vrefp_v"):
            found[fields[0]] = _read_number(fields[1], fields[0])
    if len(found) != 2:
        raise ModelError(f"{path} does not give vrefn_v and vrefp_v")
    return found["vrefn_v"], found["vrefp_v"]


# SIMULATION

def _tool(command, what, log=None):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except OSError as error:
        raise ModelError(f"{what} did not start: {error}") from None
    if log is not None:
        pathlib.Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise ModelError(f"{what} exited with {result.returncode}:\n{tail}")
    return result.stdout


def compile_model(folder):
    executable = pathlib.Path(folder) / "sirocco_model.vvp"
    sources = [str(ROOT / source) for source in SOURCES]
    _tool(["iverilog", "-g2012", "-o", str(executable)] + sources, "iverilog")
    return executable


OUTPUT_FIELDS = {"code": 2, "comparator": 7, "calibration_cycles": 2, "trim_sat": 2, "done": 2,
                 "decision_noise_v": 2}


def read_output(output, count):
    """Results from the testbench's output for `count` inputs."""
    codes, comparators, figures = [], {}, {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in OUTPUT_FIELDS:
            continue
        name = fields[0]
        try:
            if len(fields) != OUTPUT_FIELDS[name]:
                raise ValueError
            if name == "code":
                codes.append(int(fields[1]))
            elif name == "comparator":
                index = int(fields[1])
                if index in comparators:
                    raise ValueError
                comparators[index] = [int(field) for field in fields[2:5]] + [
                    _read_number(fields[5], "frozen"), _read_number(fields[6], "trimmed offset")]
            elif name in figures:
                raise ValueError
            elif name == "decision_noise_v":
                figures[name] = _read_number(fields[1], name)
            else:
                figures[name] = int(fields[1])
        except ValueError:
            raise ModelError(f"garbled model output: {line!r}") from None

    if len(codes) != count or figures.get("done") != count:
        raise ModelError(f"the model gave {len(codes)} codes for {count} inputs")
    if any(not 0 <= code <= 255 for code in codes):
        raise ModelError("a code lies outside 0..255")
    if sorted(comparators) != list(range(COMPARATORS)):
        raise ModelError("the model did not report every comparator")
    missing = {"calibration_cycles", "trim_sat", "decision_noise_v"} - set(figures)
    if missing:
        raise ModelError(f"the model did not report {', '.join(sorted(missing))}")

    table = [comparators[index] for index in range(COMPARATORS)]
    return {"codes": codes,
            "search_codes": [row[0] for row in table],
            "trim_codes": [row[1] for row in table],
            "noiseless_codes": [row[2] for row in table],
            "frozen_v": [row[3] for row in table],
            "trimmed_offset_noisy_v": [row[4] for row in table],
            "decision_noise_v": figures["decision_noise_v"],
            "calibration_cycles": figures["calibration_cycles"],
            "trim_sat": figures["trim_sat"]}


def run(parameters_path, inputs_v, folder, seed):
    """Reset, calibrate and convert each input once, in order."""
    inputs = _numbers(inputs_v, None, "inputs_v")
    if not inputs:
        raise ModelError("no inputs")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 2 ** 31:
        raise ModelError(f"seed {seed!r} is not a whole number in 1..2^31-1")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    executable = compile_model(folder)
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{value!r}\n" for value in inputs))
    output = _tool(["vvp", "-n", str(executable),
                    f"+parameters={pathlib.Path(parameters_path).resolve()}",
                    f"+stimulus={stimulus}", f"+seed={int(seed)}"], "vvp", folder / "model.log")
    return read_output(output, len(inputs))


# LINEARITY

def ramp_inputs(vrefn, vrefp, steps_per_lsb=RAMP_STEPS_PER_LSB):
    lsb = (vrefp - vrefn) / 256
    steps = (256 + 2 * RAMP_MARGIN_LSB) * steps_per_lsb
    return [vrefn + lsb * (-RAMP_MARGIN_LSB + (step + 0.5) / steps_per_lsb)
            for step in range(steps)]


def sine_inputs(vrefn, vrefp, samples=SINE_SAMPLES):
    amplitude = (vrefp - vrefn) / 2 * 10 ** (SINE_LEVEL_DBFS / 20)
    middle = (vrefp + vrefn) / 2
    # half a step of phase keeps every sample off mid-scale, which is a transition
    phase = math.pi * (2 * SINE_CYCLES * np.arange(samples) + 1) / samples
    return [float(value) for value in middle + amplitude * np.sin(phase)]


def linearity(parameters_path, folder, seed, steps_per_lsb=RAMP_STEPS_PER_LSB,
              sine_samples=SINE_SAMPLES):
    """Ramp and sine records from one calibration, and their figures.

    The default record sizes are the ones that the figures are quoted at; tests
    shorten them.
    """
    vrefn, vrefp = _reference_levels(parameters_path)
    ramp = ramp_inputs(vrefn, vrefp, steps_per_lsb)
    sine = sine_inputs(vrefn, vrefp, sine_samples)
    result = run(parameters_path, ramp + sine[-SINE_WARM_UP:] + sine, folder, seed)
    ramp_codes = np.array(result["codes"][:len(ramp)])
    sine_codes = np.array(result["codes"][len(ramp) + SINE_WARM_UP:])

    try:
        density = lin.code_density(ramp_codes, "ramp")
        sndr = lin.sndr_db(sine_codes, SINE_CYCLES)
        trimmed_offset = abs(lin.worst(result["trimmed_offset_noisy_v"]))
    except lin.LinearityError as error:
        raise ModelError(f"model record: {error}") from None
    frozen = np.array(result["frozen_v"])
    return {"dnl_lsb": abs(lin.worst(density["dnl"])),
            "missing_codes": len(density["missing_codes"]),
            "inl_lsb": abs(lin.worst(density["inl"])),
            "sndr_db": sndr,
            "decision_noise_mv": result["decision_noise_v"] * 1e3,
            "frozen_calibration_mv": float(np.sqrt(np.mean(frozen ** 2))) * 1e3,
            "trimmed_offset_noisy_mv": trimmed_offset * 1e3}

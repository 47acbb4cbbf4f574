import math

import numpy as np
import pytest

from sirocco import linearity, model
from sirocco.model import ModelError

LSB = 0.8 / 256
LEVELS = [0.7, 0.9, 1.1, 1.3, 1.5]
BOLTZMANN = 1.380649e-23


def ideal_parameters():
    """No offset, tap error, pedestal, droop or noise, and a 1 ns tracking time constant."""
    return {"temperature_c": -273.15,       # no kT/C
            "vrefn_v": 0.7, "vrefp_v": 1.5, "comparator_noise_v": 0.0,
            "sampler_levels_v": list(LEVELS), "tracking_tau_s": [1e-9] * 5,
            "pedestal_v": [0.0] * 5, "droop_v_per_s": [0.0] * 5, "tap_error_v": [0.0] * 257,
            "comparators": [{"raw_v": 0.0, "step_v": 0.5e-3, "code": 63,
                             "levels_v": [0.7, 1.1, 1.5], "offset_v": [0.0] * 3}
                            for _ in range(23)]}


def typical_parameters(seed=7):
    """A typical-corner set of the size the block runs give, drawn from a fixed seed."""
    generator = np.random.default_rng(seed)
    walk = np.concatenate(([0.0], np.cumsum(generator.normal(0, 1, 256))))
    bridge = walk - np.arange(257) / 256 * walk[-1]
    tap_errors = list(bridge * 0.2e-3 / np.std(bridge))
    tap_errors[0] = tap_errors[-1] = 0.0
    pedestal = [0.9e-3, 1.1e-3, 1.4e-3, 1.8e-3, 2.3e-3]
    comparators = []
    for k in range(23):
        raw = generator.normal(0, 3.7e-3)
        step = 0.33e-3 * (1 + generator.normal(0, 0.03))
        code = int(np.clip(math.floor(64 + (pedestal[2] - raw) / step), 0, 127))
        middle = generator.uniform(-step / 2, step / 2)
        low = 0.4e-3 + middle + generator.normal(0, 0.25e-3)
        high = -1.4e-3 + middle + generator.normal(0, 0.3e-3)
        if k in (11, 12):
            levels = list(LEVELS)
            offsets = [low, (low + middle) / 2, middle, (middle + high) / 2, high]
        else:
            levels, offsets = [0.7, 1.1, 1.5], [low, middle, high]
        comparators.append({"raw_v": raw, "step_v": step, "code": code,
                            "levels_v": levels, "offset_v": offsets})
    return {"temperature_c": 27.0, "vrefn_v": 0.7, "vrefp_v": 1.5, "comparator_noise_v": 0.25e-3,
            "sampler_levels_v": list(LEVELS),
            "tracking_tau_s": [60e-9, 95e-9, 80e-9, 65e-9, 55e-9],
            "pedestal_v": pedestal, "droop_v_per_s": [-20.0, -15.0, -10.0, -5.0, 5.0],
            "tap_error_v": tap_errors, "comparators": comparators}


def convert(folder, parameters, inputs_lsb, seed=1):
    folder.mkdir(exist_ok=True)
    path = folder / "parameters.txt"
    model.write_parameters(path, parameters)
    return model.run(path, [0.7 + x * LSB for x in inputs_lsb], folder / "run", seed)


def ideal_code(x):
    return min(max(math.floor(x), 0), 255)


# IDEAL CONVERTER

def test_ideal_model_gives_ideal_codes(tmp_path):
    # both clamped windows (0 and 15), every other kind of window, and beyond both ends
    inputs = [-10.0, -0.5, 0.5, 3.5, 11.25, 15.5, 16.5, 47.5, 79.5, 128.5, 200.3, 232.5,
              239.75, 240.5, 252.5, 255.5, 256.5, 270.0]
    result = convert(tmp_path, ideal_parameters(), inputs)
    assert result["codes"] == [ideal_code(x) for x in inputs]
    assert result["calibration_cycles"] == 18
    assert result["trim_codes"] == [63] * 23
    assert result["noiseless_codes"] == [63] * 23
    assert result["frozen_v"] == [0.0] * 23
    assert result["trim_sat"] == 0
    assert result["decision_noise_v"] == 0.0


def test_trim_search_reaches_known_codes(tmp_path):
    # threshold raw + step (code - 64) reads 1 below zero, so the search ends on the
    # largest code under 64 - raw / step
    parameters = ideal_parameters()
    parameters["comparators"][0]["raw_v"] = -10e-3
    parameters["comparators"][1]["raw_v"] = 10e-3
    result = convert(tmp_path, parameters, [128.5])
    assert result["trim_codes"][:3] == [83, 43, 63]
    assert result["trim_sat"] == 0

    parameters["comparators"][5]["raw_v"] = -40e-3
    result = convert(tmp_path, parameters, [128.5])
    assert result["trim_codes"][5] == 127
    assert result["trim_sat"] == 1


# ONE COMPARATOR'S OFFSET

def window_start(window):
    return min(max(16 * window - 3, 1), 233)


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_one_comparator_offset_moves_exactly_its_codes(tmp_path, shift):
    parameters = ideal_parameters()
    parameters["comparators"][10]["offset_v"] = [shift * LSB] * 3
    inputs = [n + fraction for n in range(-2, 258) for fraction in (0.25, 0.75)]
    result = convert(tmp_path, parameters, inputs)

    # comparator 10 sits on tap s + 10 of every window, and its coarse tap 112 is
    # covered by the overlap
    taps = {window_start(window) + 10 for window in range(16)}
    expected = []
    for x in inputs:
        code = ideal_code(x)
        for tap in taps:
            if tap <= x < tap + shift:
                code = tap - 1
            if tap + shift < x < tap:
                code = tap
        expected.append(code)
    moved = [x for x, code in zip(inputs, expected) if code != ideal_code(x)]
    assert len(moved) == 16
    assert result["codes"] == expected
    assert result["trimmed_offset_noisy_v"][10] == pytest.approx(shift * LSB, abs=1e-12)


def test_offset_follows_its_levels(tmp_path):
    # +0.5 LSB at 0.7 V, 0 at 1.1 V, -0.5 LSB at 1.5 V, interpolated and flat beyond
    parameters = ideal_parameters()
    parameters["comparators"][10]["offset_v"] = [0.5 * LSB, 0.0, -0.5 * LSB]
    inputs = [11.25, 11.75, 119.25, 242.75, 242.25]
    result = convert(tmp_path, parameters, inputs)
    assert result["codes"] == [10, 11, 119, 243, 242]


# SAMPLER AND LADDER

def test_tracking_time_constant(tmp_path):
    # TRACK is high for 1 us, so a 1 us / ln 2 time constant covers half the step;
    # calibration leaves HOLD on tap 128
    parameters = ideal_parameters()
    parameters["tracking_tau_s"] = [1e-6 / math.log(2)] * 5
    result = convert(tmp_path, parameters, [64.5, 64.5, 200.5])
    assert result["codes"] == [96, 80, 140]


def test_droop_until_the_fine_strobe(tmp_path):
    # -0.8 LSB in the 2.5 us from sampling to the fine strobe, so x + 0.7 reads x - 1
    # and x + 0.9 reads x only for 2.2 to 2.8 us; a tiny trim step keeps the
    # calibration's view of the droop out of the thresholds
    parameters = ideal_parameters()
    parameters["droop_v_per_s"] = [-0.8 * LSB / 2.5e-6] * 5
    for comparator in parameters["comparators"]:
        comparator["step_v"] = 1e-9
    result = convert(tmp_path, parameters, [100.7, 100.9, 30.7, 30.9, 200.7, 200.9])
    assert result["codes"] == [99, 100, 29, 30, 199, 200]


def test_pedestal_is_trimmed_out_at_tap_128_only(tmp_path):
    # 5 mV at and below 1.1 V, 0.5 LSB more at 1.5 V
    parameters = ideal_parameters()
    parameters["pedestal_v"] = [5e-3, 5e-3, 5e-3, 5e-3 + 0.25 * LSB, 5e-3 + 0.5 * LSB]
    result = convert(tmp_path, parameters, [0.5, 60.5, 128.5, 250.4, 250.6, 252.75, 258.0])
    assert result["codes"] == [0, 60, 128, 250, 251, 253, 255]
    assert result["trim_codes"] == [73] * 23       # largest code under 64 + 5 mV / 0.5 mV


def test_tap_error_moves_its_tap(tmp_path):
    parameters = ideal_parameters()
    parameters["tap_error_v"][50] = 0.5 * LSB
    result = convert(tmp_path, parameters, [49.75, 50.25, 50.75, 51.25])
    assert result["codes"] == [49, 49, 50, 51]


# NOISE

def test_decision_noise_spreads_codes_as_expected(tmp_path):
    # comparator and isolation noise each LSB^2 / 2, so sigma is 1 LSB; an input on
    # tap 120 sees the fine comparators at -11..11 LSB from it
    kelvin = 300.15
    parameters = ideal_parameters()
    parameters["temperature_c"] = kelvin - 273.15
    parameters["comparator_noise_v"] = LSB / math.sqrt(2)
    parameters["isolation_capacitance_f"] = 4 * BOLTZMANN * kelvin / LSB ** 2
    for comparator in parameters["comparators"]:
        comparator["step_v"] = 1e-9
    count = 1500
    result = convert(tmp_path, parameters, [120.0] * count)

    def share(m):
        return 0.5 * (1 + math.erf(m / math.sqrt(2)))

    variance = sum(share(m) * (1 - share(m)) for m in range(-11, 12))
    hold_variance = BOLTZMANN * kelvin / 2.1e-12 / LSB ** 2
    codes = np.array(result["codes"])
    assert result["decision_noise_v"] == pytest.approx(LSB, rel=1e-6)
    assert codes.mean() == pytest.approx(119.5, abs=0.07)
    assert codes.std() == pytest.approx(math.sqrt(variance + hold_variance), rel=0.06)


def test_same_seed_same_result(tmp_path):
    inputs = list(np.random.default_rng(3).uniform(-5, 261, 40))
    parameters = typical_parameters()
    first = convert(tmp_path / "first", parameters, inputs, seed=5)
    second = convert(tmp_path / "second", parameters, inputs, seed=5)
    other = convert(tmp_path / "other", parameters, inputs, seed=6)
    assert first == second
    assert first["trim_codes"] != other["trim_codes"]

    for k, comparator in enumerate(parameters["comparators"]):
        step = comparator["step_v"]
        difference = first["trim_codes"][k] - first["noiseless_codes"][k]
        assert first["frozen_v"][k] == pytest.approx(step * difference, abs=1e-9)


def test_linearity_with_one_comparator_off(tmp_path):
    # comparator 10 is 0.5 LSB high on its 16 fine taps, so DNL is +-0.5 beside each
    # and INL 0.5; the sine's codes are those of the same transfer function
    parameters = ideal_parameters()
    parameters["comparators"][10]["offset_v"] = [0.5 * LSB] * 3
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, parameters)
    samples = 1024
    figures = model.linearity(path, tmp_path / "run", 1, steps_per_lsb=16, sine_samples=samples)

    transitions = np.arange(1, 256, dtype=float)
    for window in range(16):
        transitions[window_start(window) + 10 - 1] += 0.5
    sine = (np.array(model.sine_inputs(0.7, 1.5, samples)) - 0.7) / LSB
    codes = np.searchsorted(transitions, sine, side="right")
    assert figures["dnl_lsb"] == pytest.approx(0.5)
    assert figures["inl_lsb"] == pytest.approx(0.5)
    assert figures["missing_codes"] == 0
    assert figures["sndr_db"] == pytest.approx(linearity.sndr_db(codes, model.SINE_CYCLES), abs=1e-9)
    assert figures["sndr_db"] < 6.02 * 8 + 1.76 - 1
    assert figures["decision_noise_mv"] == 0.0
    assert figures["frozen_calibration_mv"] == 0.0
    assert figures["trimmed_offset_noisy_mv"] == pytest.approx(0.5 * LSB * 1e3)


# BAD PARAMETERS

def test_write_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, typical_parameters())
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert len(lines) == 10 + 1 + 23 * 4
    taps = next(fields for fields in lines if fields[0] == "tap_error_v")
    assert len(taps) == 258
    offsets = next(fields for fields in lines if fields[:2] == ["trimmed_offset_v", "11"])
    assert len(offsets) == 2 + 2 * 5


def drop(name):
    def change(parameters):
        del parameters[name]
    return change


def set_entry(name, value):
    def change(parameters):
        parameters[name] = value
    return change


def set_comparator(name, value):
    def change(parameters):
        parameters["comparators"][4][name] = value
    return change


@pytest.mark.parametrize("change", [
    drop("vrefn_v"),
    drop("comparators"),
    set_entry("pedestal_v", [0.0] * 4),
    set_entry("tap_error_v", [0.0] * 256),
    set_entry("tap_error_v", [1e-3] + [0.0] * 256),
    set_entry("temperature_c", "warm"),
    set_entry("comparator_noise_v", float("nan")),
    set_entry("sampler_levels_v", [0.7, 1.1, 0.9, 1.3, 1.5]),
    set_entry("tracking_tau_s", [0.0] * 5),
    set_entry("hold_capacitance", 2e-12),
    set_entry("comparators", [{}] * 22),
    set_comparator("code", 128),
    set_comparator("code", 12.5),
    set_comparator("step_v", -0.3e-3),
    set_comparator("offset_v", [0.0, 0.0]),
])
def test_bad_parameters_fail_in_python(tmp_path, change):
    parameters = ideal_parameters()
    change(parameters)
    with pytest.raises(ModelError):
        model.write_parameters(tmp_path / "parameters.txt", parameters)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("vrefp_v")],
    lambda lines: [line for line in lines if not line.startswith("code 7 ")],
    lambda lines: [line for line in lines if not line.startswith("trimmed_offset_v 22 ")],
    lambda lines: lines + ["ladder_v 1"],
    lambda lines: lines + ["vrefp_v 1.5"],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("pedestal_v") else line for line in lines],
    lambda lines: [line + " 0.0" if line.startswith("tap_error_v") else line for line in lines],
    lambda lines: ["temperature_c hot" if line.startswith("temperature_c") else line for line in lines],
    lambda lines: ["code 3 12.5" if line.startswith("code 3 ") else line for line in lines],
    lambda lines: ["trimmed_offset_v 3 1.1" if line.startswith("trimmed_offset_v 3 ") else line
                   for line in lines],
    lambda lines: lines + ["raw_v 23 0.0"],
])
def test_bad_parameter_file_fails_in_the_model(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, ideal_parameters())
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ModelError, match="parameters.txt"):
        model.run(path, [0.9], tmp_path / "run", 1)


def test_comments_and_blank_lines_are_read(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, ideal_parameters())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(f"{line}   # note" if line.startswith("vrefn_v") else line
                              for line in lines) + "\n\n# end\n")
    assert model.run(path, [0.7 + 47.5 * LSB], tmp_path / "run", 1)["codes"] == [47]


def output_lines(count=2):
    lines = ["calibration_cycles 18"] + [f"code {47 + n}" for n in range(count)]
    lines += ["trim_sat 0", "decision_noise_v 3.906e-04"]
    lines += [f"comparator {k} 70 64 63 3.3e-04 1.0e-04" for k in range(23)]
    return lines + [f"done {count}", "model/sirocco_model_tb.sv:107: $finish called at 80000000 (1ps)"]


def test_read_output():
    result = model.read_output("\n".join(output_lines()), 2)
    assert result["codes"] == [47, 48]
    assert result["search_codes"][22] == 70
    assert result["trim_codes"][0] == 64 and result["noiseless_codes"][0] == 63
    assert result["frozen_v"][5] == 3.3e-4
    assert result["trimmed_offset_noisy_v"][5] == 1.0e-4
    assert result["decision_noise_v"] == 3.906e-4


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if line != "code 48"],
    lambda lines: ["code x" if line == "code 48" else line for line in lines],
    lambda lines: ["code 256" if line == "code 48" else line for line in lines],
    lambda lines: [line for line in lines if not line.startswith("comparator 5 ")],
    lambda lines: lines + ["comparator 5 70 64 63 3.3e-04 1.0e-04"],
    lambda lines: ["comparator 6 70 64 63 3.3e-04" if line.startswith("comparator 6 ") else line
                   for line in lines],
    lambda lines: ["decision_noise_v nan" if line.startswith("decision_noise_v") else line
                   for line in lines],
    lambda lines: [line for line in lines if not line.startswith("done")],
    lambda lines: [line for line in lines if not line.startswith("trim_sat")],
    lambda lines: lines[:10],
])
def test_short_or_garbled_output_fails(edit):
    with pytest.raises(ModelError):
        model.read_output("\n".join(edit(output_lines())), 2)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.run(tmp_path / "absent.txt", [0.9], tmp_path / "run", 1)


@pytest.mark.parametrize("inputs, seed", [([], 1), ([float("nan")], 1), (["0.9"], 1),
                                          ([0.9], 0), ([0.9], 1.5)])
def test_bad_run_arguments_fail(tmp_path, inputs, seed):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, ideal_parameters())
    with pytest.raises(ModelError):
        model.run(path, inputs, tmp_path / "run", seed)

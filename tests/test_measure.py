import numpy as np
import pytest

from sirocco import measure
from sirocco.measure import MeasureError


def resistor_run(volts, ohms, stop=10e-6, points=101):
    time = np.linspace(0, stop, points)
    v = np.full(points, volts)
    i = np.full(points, -volts / ohms)          # a delivering source has negative current
    return time, v, i


# POWER

def test_resistor_power_known_answer():
    time, v, i = resistor_run(0.8, 256e3)
    power = measure.delivered_power(time, [(v, i)], 1e-6, 9e-6)
    assert power == pytest.approx(2.5e-6, rel=1e-9)


def test_sinking_source_counts_negative():
    time, v, i = resistor_run(0.8, 256e3)
    sink = -i
    total = measure.delivered_power(time, [(v, i), (v, sink / 2)], 0, 10e-6)
    assert total == pytest.approx(1.25e-6, rel=1e-9)


def test_power_catches_factor_and_sign():
    time, v, i = resistor_run(1.8, 1e6)
    power = measure.delivered_power(time, [(v, i)], 0, 10e-6)
    assert power == pytest.approx(3.24e-6, rel=1e-9)
    assert power != pytest.approx(2 * 3.24e-6, rel=0.1)
    assert power > 0


def test_power_averages_a_pulse_over_the_window():
    time = np.array([0, 1e-6, 1e-6, 2e-6, 2e-6, 4e-6])
    v = np.full(6, 1.0)
    i = np.array([0, 0, -4e-6, -4e-6, 0, 0])    # 4 uA for 1 us of 4 us
    power = measure.delivered_power(time, [(v, i)], 0, 4e-6)
    assert power == pytest.approx(1e-6, rel=1e-9)


def test_power_window_outside_run_fails():
    time, v, i = resistor_run(0.8, 256e3)
    with pytest.raises(MeasureError):
        measure.delivered_power(time, [(v, i)], 5e-6, 20e-6)


def test_power_without_supplies_fails():
    time, _, _ = resistor_run(0.8, 256e3)
    with pytest.raises(MeasureError):
        measure.delivered_power(time, [], 0, 1e-6)


# WAVEFORM FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) i(vdd)\n 0 1 -1e-6\n 1e-6 1 -2e-6\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert waves["i(vdd)"][1] == -2e-6


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-6 1 7\n",
    " time v(a)\n 0 1\n 1e-6 nonsense\n",
    " time v(a)\n 1e-6 1\n 0 1\n",
    " time v(a)\n 0 1\n 1e-6 nan\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(2)}, "v(cal_done)")


# EDGES AND LEVELS

def clock(periods=5, period=1e-6, step=1e-8):
    time = np.arange(0, periods * period, step)
    return time, np.where((time % period) < period / 2, 0.0, 1.8)


def test_rising_edges_of_a_clock():
    time, clk = clock()
    edges = measure.rising_edges(time, clk, 0.9)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(0.5e-6, abs=2e-8)


def test_cycles_between_counts_edges_not_falls():
    time, clk = clock(periods=20)
    assert measure.cycles_between(time, clk, 2.0e-6, 7.6e-6, 0.9) == 6


def test_bit_at_refuses_a_middle_level():
    time = np.array([0, 1e-6])
    with pytest.raises(MeasureError):
        measure.bit_at(time, np.array([0.9, 0.9]), 0.5e-6, 0.9)


def test_word_at_orders_bits_msb_first():
    time = np.array([0, 1e-6])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert measure.word_at(time, [high, low, low], 0.5e-6, 0.9) == 4
    assert measure.word_at(time, [low, low, high], 0.5e-6, 0.9) == 1


def test_first_rise_fails_without_an_edge():
    time = np.array([0, 1e-6])
    with pytest.raises(MeasureError):
        measure.first_rise(time, np.zeros(2), 0.9)


# TRANSFER FUNCTION

def test_ideal_codes_of_the_six_inputs():
    lsb = measure.LSB_V
    inputs = [3.5, 47.5, 79.5, 128.5, 224.5, 252.5]
    assert [measure.ideal_code(0.7 + x * lsb) for x in inputs] == [3, 47, 79, 128, 224, 252]
    assert measure.ideal_code(0.69) == 0
    assert measure.ideal_code(1.51) == 255


def test_worst_code_error_in_both_orders():
    assert measure.worst_code_error([3, 49, 128], [3, 47, 129]) == 2
    assert measure.worst_code_error([129, 49, 3], [128, 47, 3]) == 2
    with pytest.raises(MeasureError):
        measure.worst_code_error([1, 2], [1])


def test_overlap_margin_skips_clamped_windows():
    assert measure.overlap_margin([0, 2, 15], [2, 19, 21]) == 4
    assert measure.overlap_margin([8, 2], [4, 20]) == 3
    assert measure.overlap_margin([2, 8], [20, 4]) == 3
    with pytest.raises(MeasureError):
        measure.overlap_margin([0, 15], [3, 20])


# OFFSET BRACKET

DELTAS = [-3.0, -2.0, -1.2, -0.4, 0.4, 1.2, 2.0, 3.0]


@pytest.mark.parametrize("readings, bound", [
    ([0, 0, 0, 0, 1, 1, 1, 1], 0.4),
    ([0, 0, 0, 0, 0, 1, 1, 1], 1.2),
    ([0, 0, 0, 1, 1, 1, 1, 1], 1.2),
    ([0, 0, 0, 0, 0, 0, 1, 1], 2.0),
    ([0, 0, 1, 1, 1, 1, 1, 1], 2.0),
    ([0, 1, 1, 1, 1, 1, 1, 1], 3.0),
    ([0, 0, 0, 0, 0, 0, 0, 1], 3.0),
])
def test_bracket_bound(readings, bound):
    assert measure.bracket_offset(DELTAS, readings) == pytest.approx(bound)


def test_bracket_takes_steps_in_any_order():
    order = [4, 0, 7, 2, 5, 1, 6, 3]
    deltas = [DELTAS[n] for n in order]
    readings = [[0, 0, 0, 0, 0, 1, 1, 1][n] for n in order]
    assert measure.bracket_offset(deltas, readings) == pytest.approx(1.2)


@pytest.mark.parametrize("readings", [[1] * 8, [0] * 8])
def test_bracket_refuses_threshold_beyond_steps(readings):
    with pytest.raises(MeasureError):
        measure.bracket_offset(DELTAS, readings)


def test_bracket_refuses_bad_readings():
    with pytest.raises(MeasureError):
        measure.bracket_offset(DELTAS, [0, 0, 0, 0, 1, 1, 1, 2])
    with pytest.raises(MeasureError):
        measure.bracket_offset(DELTAS, [0, 1])

# ----------------------------------------------------------------------------
# test_modelfit.py   Known-answer tests of the model's parameter fits
# ----------------------------------------------------------------------------

import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import lomeas  # noqa: E402
import model_bench  # noqa: E402
import modelfit  # noqa: E402
from lomeas import F16, F2, MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lo2, lo16", [(159.2, 53.1), (-20.8, -36.5), (69.1, -89.0), (-110.9, 12.0)])
def test_decompose_recovers_phases_and_amplitudes(lo2, lo16):
    upper = 0.42e-3 * cmath.exp(1j * math.radians(lo2 + lo16))
    lower = 0.40e-3 * cmath.exp(1j * math.radians(lo2 - lo16))
    up, low, found2, found16 = modelfit.decompose(upper, lower)
    assert up == pytest.approx(0.42e-3) and low == pytest.approx(0.40e-3)
    rebuilt_upper = up * cmath.exp(1j * math.radians(found2 + found16))
    rebuilt_lower = low * cmath.exp(1j * math.radians(found2 - found16))
    assert abs(rebuilt_upper - upper) < 1e-12 and abs(rebuilt_lower - lower) < 1e-12
    assert abs(found16) <= 90.0


def test_decompose_without_a_sideband_fails():
    with pytest.raises(MeasureError):
        modelfit.decompose(1e-3, 0.0)


MARKS = [("both_ch1", 22.0e-9), ("i2_ch1", 28.5e-9), ("q2_ch1", 35.0e-9),
         ("q2_ch3", 43.0e-9), ("i2_ch3", 49.5e-9), ("both_ch3", 56.0e-9)]


def cell_table(phasors, swing=1.0):
    """Tanks with the given phasors in each cell window; with both buses the
    cells' sum, its wanted sideband times swing."""
    time = np.arange(0.0, 60.1e-9, 0.5e-12)
    columns = {"tank_i": np.zeros_like(time), "tank_q": np.zeros_like(time)}

    def place(tank, start, upper, lower):
        inside = (time >= start - 1e-9) & (time <= start + lomeas.T_REP + 1e-9)
        wave = (upper * np.exp(2j * np.pi * (F2 + F16) * time)
                + lower * np.exp(2j * np.pi * (F2 - F16) * time)).real
        columns[tank][inside] = wave[inside]

    starts = dict(MARKS)
    for (window, tank), key in modelfit.CELL_WINDOWS.items():
        place(tank, starts[window], *phasors[key])
    for channel in ("ch1", "ch3"):
        for tank, cells in (("tank_i", ("ii", "iq")), ("tank_q", ("qi", "qq"))):
            upper = sum(phasors[(cell, channel)][0] for cell in cells)
            lower = sum(phasors[(cell, channel)][1] for cell in cells)
            if channel == "ch3":
                upper = upper * swing
            else:
                lower = lower * swing
            place(tank, starts[f"both_{channel}"], upper, lower)
    table = {"time": time, **columns}
    return table, MARKS


def test_cell_phasors_refer_to_time_zero():
    rng = np.random.default_rng(3)
    phasors = {key: (0.1 * cmath.exp(2j * math.pi * rng.random()), 0.05 * cmath.exp(2j * math.pi * rng.random()))
               for key in modelfit.CELL_WINDOWS.values()}
    table, marks = cell_table(phasors)
    found = modelfit.cell_voltages(table, marks)
    for key, (upper, lower) in phasors.items():
        assert abs(found[key][0] - upper) < 1e-4 and abs(found[key][1] - lower) < 1e-4


def test_cell_windows_missing_fails():
    table, marks = cell_table({key: (0.1, 0.1) for key in modelfit.CELL_WINDOWS.values()})
    with pytest.raises(MeasureError):
        modelfit.cell_voltages(table, marks[:3])
    voltages = modelfit.cell_voltages(table, marks)
    with pytest.raises(MeasureError):
        modelfit.carrier_corrections(table, marks[1:], voltages)


def test_bus_runs_give_each_cell_in_each_state():
    rng = np.random.default_rng(9)
    time = np.arange(20e-9, 40.2e-9, 0.5e-12)
    expected = {}
    tables = {}
    for bus in ("i2", "q2"):
        columns = {"time": time}
        for tank in ("tank_i", "tank_q"):
            cell = modelfit.BUS_CELLS[(bus, tank)]
            wave = np.zeros_like(time)
            for state, start in modelfit.COMPARE_WINDOWS:
                upper = 0.1 * cmath.exp(2j * math.pi * rng.random())
                lower = 0.07 * cmath.exp(2j * math.pi * rng.random())
                expected[(cell, state)] = (upper, lower)
                inside = (time >= start - 1e-9) & (time <= start + lomeas.T_REP + 1e-9)
                part = (upper * np.exp(2j * np.pi * (F2 + F16) * time)
                        + lower * np.exp(2j * np.pi * (F2 - F16) * time)).real
                wave[inside] = part[inside]
            columns[tank] = wave
        tables[bus] = columns
    found = modelfit.bus_voltages(tables)
    assert set(found) == set(expected)
    for key, (upper, lower) in expected.items():
        assert abs(found[key][0] - upper) < 1e-4 and abs(found[key][1] - lower) < 1e-4
    with pytest.raises(MeasureError):
        modelfit.bus_voltages({"i2": tables["i2"]})


@pytest.mark.parametrize("swing", [1.04 * cmath.exp(0.02j), 0.97])
def test_carrier_correction_of_the_full_swing(swing):
    rng = np.random.default_rng(5)
    phasors = {key: (0.1 * cmath.exp(2j * math.pi * rng.random()), 0.1 * cmath.exp(2j * math.pi * rng.random()))
               for key in modelfit.CELL_WINDOWS.values()}
    table, marks = cell_table(phasors, swing)
    voltages = modelfit.cell_voltages(table, marks)
    corrections = modelfit.carrier_corrections(table, marks, voltages)
    for ratio in corrections.values():
        assert abs(ratio - swing) < 2e-3


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

def test_tank_fit_recovers_elements():
    truth = (0.9e-3, 0.79e-12, 2.0e-9, 5.7)
    frequency = np.linspace(3e9, 5e9, 81)
    impedance = 1.0 / modelfit.tank_admittance(truth, frequency)
    found = modelfit.fit_tank(frequency, impedance)
    for value, expected in zip(found, truth):
        assert value == pytest.approx(expected, rel=1e-3)


def test_tank_fit_without_resonance_fails():
    frequency = np.linspace(3e9, 5e9, 81)
    with pytest.raises(MeasureError):
        modelfit.fit_tank(frequency, 1.0 / (1e-3 + 2j * np.pi * frequency * 1e-12))


# ----------------------------------------------------------------------------
# f0/16 path
# ----------------------------------------------------------------------------

def filter_response(frequency, poles, notch, sign):
    ratio = frequency / notch
    response = 300.0 * (1.0 + sign * ratio) / (1.0 + 1j * ratio)
    for pole in poles:
        response = response / (1.0 + 1j * frequency / pole)
    return response


def test_notch_and_poles_recovered():
    frequency = np.geomspace(100e6, 10e9, 161)
    poles = (390e6, 840e6, 2.8e9)
    positive = filter_response(frequency, poles, 1.43e9, 1.0)
    negative = filter_response(frequency, poles, 1.43e9, -1.0)
    notch = modelfit.notch_frequency(frequency, positive, negative)
    assert notch == pytest.approx(1.43e9, rel=0.01)
    found = modelfit.fit_poles(frequency, positive, notch)
    for value, expected in zip(found, poles):
        assert value == pytest.approx(expected, rel=0.02)


def test_notch_outside_sweep_fails():
    frequency = np.geomspace(100e6, 1e9, 41)
    positive = filter_response(frequency, (390e6, 840e6, 2.8e9), 5e9, 1.0)
    negative = filter_response(frequency, (390e6, 840e6, 2.8e9), 5e9, -1.0)
    with pytest.raises(MeasureError):
        modelfit.notch_frequency(frequency, positive, negative)


# ----------------------------------------------------------------------------
# Output path
# ----------------------------------------------------------------------------

def test_output_path_pole_gain_and_limit():
    frequency = np.array([F2 - F16, F2, F2 + F16])
    tank_gain = 1.8 / (1.0 + 1j * frequency / 7e9)
    sweep = np.arange(-0.8, 0.805, 0.01)
    tank_dc = (sweep, modelfit.soft_limit(1.8 * sweep, 0.9, 4.0))
    direct_gain = 2.0 / (1.0 + 1j * frequency / 9e9)
    direct_dc = (sweep, modelfit.soft_limit(2.0 * sweep, 0.7, 3.0))
    values = modelfit.output_parameters((frequency, tank_gain), tank_dc, (frequency, direct_gain), direct_dc, 0.3)
    assert values["out_pole_hz"] == pytest.approx(7e9, rel=1e-3)
    assert values["out_gain"] == pytest.approx(1.8, rel=1e-3)
    assert values["out_limit_v"] == pytest.approx(0.9, rel=0.03)
    assert values["out_knee"] == pytest.approx(4.0, rel=0.05)
    expected = modelfit.describing_gain(2.0, 0.7, 3.0, 0.3) * 0.3 * abs(direct_gain[1]) / 2.0
    assert values["direct_amp_v"] == pytest.approx(expected, rel=0.03)
    assert values["direct_amp_v"] < 0.7


def test_describing_gain_of_a_hard_limit():
    # a limiter far into compression gives 4/pi of its level
    assert modelfit.describing_gain(1000.0, 0.5, 8.0, 1.0) == pytest.approx(4.0 / math.pi * 0.5, rel=0.01)
    assert modelfit.describing_gain(1.0, 100.0, 2.0, 0.01) == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("offset", [0.011, -0.02])
def test_limit_fit_ignores_an_offset(offset):
    sweep = np.arange(-0.8, 0.805, 0.01)
    output = modelfit.soft_limit(1.5 * (sweep - 0.004), 0.67, 4.5) + offset
    gain, level, knee = modelfit.fit_limit(sweep, output, 0.6)
    assert gain == pytest.approx(1.5, rel=0.02) and level == pytest.approx(0.67, rel=0.03)


def test_flat_transfer_fails():
    sweep = np.arange(-0.8, 0.805, 0.01)
    with pytest.raises(MeasureError):
        modelfit.fit_limit(sweep, np.zeros_like(sweep), 0.6)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_read_ac_header_and_missing_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency zi zi\n 3e9 1 2\n 4e9 3 4\n")
    frequency, columns = modelfit.read_ac(str(good), ("zi",))
    assert list(frequency) == [3e9, 4e9] and columns["zi"][1] == 3 + 4j
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency zq zq\n 3e9 1 2\n 4e9 3 4\n")
    with pytest.raises(MeasureError):
        modelfit.read_ac(str(wrong), ("zi",))
    with pytest.raises(MeasureError):
        modelfit.read_ac(str(tmp_path / "none.txt"), ("zi",))


def test_read_sweep_name_and_garbled_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep out\n -0.1 -0.2\n 0.1 0.2\n")
    sweep, output = modelfit.read_sweep(str(good), "out")
    assert list(sweep) == [-0.1, 0.1] and list(output) == [-0.2, 0.2]
    with pytest.raises(MeasureError):
        modelfit.read_sweep(str(good), "gain")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep out\n -0.1 -0.2\n 0.1\n")
    with pytest.raises(MeasureError):
        modelfit.read_sweep(str(garbled), "out")


@pytest.mark.parametrize("text", ["", "4.5\n", "9\n", "x\n"])
def test_trim_code_garbled_fails(tmp_path, text):
    path = tmp_path / "trim_code.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.read_code(str(path))


def test_parameter_not_finite_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelfit.write_parameters(str(tmp_path / "p.txt"), {"tank_i_g_0": float("nan")})


# ----------------------------------------------------------------------------
# Sideband rejection
# ----------------------------------------------------------------------------

def image_table(levels):
    time = np.arange(20e-9, 40.2e-9, 1e-12)
    columns = {}
    for output, (ch1_db, ch3_db) in levels.items():
        wave = np.zeros_like(time)
        for (channel, start), image_db in zip(model_bench.WINDOWS, (ch1_db, ch3_db)):
            inside = (time >= start - 1e-9) & (time <= start + lomeas.T_REP + 1e-9)
            carrier = lomeas.CARRIER[channel]
            image = lomeas.image_frequency(channel)
            part = 0.2 * np.cos(2 * np.pi * carrier * time) + 0.2 * 10 ** (image_db / 20) * np.cos(2 * np.pi * image * time)
            wave[inside] = part[inside]
        columns[output] = wave
    return {"time": time, **columns}


@pytest.mark.parametrize("levels", [(-50.0, -38.0), (-38.0, -50.0)])
def test_images_worst_in_both_orders(levels):
    table = image_table({"lo_i": levels, "lo_q": (-60.0, -60.0)})
    found = model_bench.images(table, ("lo_i", "lo_q"))
    assert max(found.values()) == pytest.approx(-38.0, abs=0.05)
    assert found[("ch1", "lo_i")] == pytest.approx(levels[0], abs=0.05)


# ----------------------------------------------------------------------------
# Model and search in Icarus
# ----------------------------------------------------------------------------

def ideal_amplitude(frequency, code):
    """Pins of the ideal model: two cells of 0.6 mA a sideband into the ideal tank."""
    centre = F2 * (1.0 - 0.016 * (code - 3))
    capacitance = 6.0 / (2 * math.pi * centre * 380.0)
    inductance = 1.0 / ((2 * math.pi * centre) ** 2 * capacitance)
    omega = 2 * math.pi * frequency
    impedance = 1.0 / (1.0 / 380.0 + 1j * omega * capacitance + 1.0 / (1j * omega * inductance))
    linear = 1.2e-3 * abs(impedance) / math.sqrt(1.0 + (frequency / 8e9) ** 2)
    return modelfit.describing_gain(1.0, 2.0, 2.0, linear) * linear


def run_search(tmp_path, parameters):
    binary = model_bench.compile_model(str(tmp_path), model_bench.SEARCH_SOURCES, "trim_search",
                                       {"PARAMS": parameters} if parameters else {})
    return model_bench.run_model(str(tmp_path), binary, [])


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name}")


def test_search_on_the_ideal_model(tmp_path):
    output = run_search(tmp_path, "")
    # the ideal tank sits at the band centre at code 3
    assert figure(output, "search_code") == 3
    balance = abs(20.0 * math.log10(ideal_amplitude(F2 - F16, 3) / ideal_amplitude(F2 + F16, 3)))
    assert figure(output, "search_balance_db") == pytest.approx(balance, abs=0.05)
    for code in (0, 7):
        for channel, frequency in (("ch1", F2 - F16), ("ch3", F2 + F16)):
            expected = 2000.0 * ideal_amplitude(frequency, code)
            assert figure(output, f"code{code}_{channel}_mvppd") == pytest.approx(expected, rel=0.02)
    # code 0 raises the centre, so channel 3 is the larger there
    assert figure(output, "code0_ch3_mvppd") > 1.2 * figure(output, "code0_ch1_mvppd")
    assert figure(output, "code7_ch1_mvppd") > 1.2 * figure(output, "code7_ch3_mvppd")


def test_model_with_a_missing_parameter_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("tank_i_g_0 1e-3\n")
    with pytest.raises(MeasureError):
        run_search(tmp_path, str(path))

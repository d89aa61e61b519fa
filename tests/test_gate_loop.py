# ----------------------------------------------------------------------------
# test_gate_loop.py   Known-answer tests of the gate loop gain
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import post  # noqa: E402
from lomeas import F16, MeasureError, T_REP  # noqa: E402

POST = os.path.join(ROOT, "measure", "post.py")
LENGTH = 12 * T_REP
START = 22.0e-9
TONES = [k / LENGTH for k in range(1, 12)]


# ----------------------------------------------------------------------------
# A loop with a known margin
# ----------------------------------------------------------------------------

def integrator(frequency, unity=120e6, pole=150e6):
    """Integrator with one pole, unity-gain frequency and pole in Hz."""
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity / s) / (1 + s / (2 * math.pi * pole))


def integrator_margin(unity=120e6, pole=150e6):
    crossover = pole * math.sqrt((-1 + math.sqrt(1 + 4 * (unity / pole) ** 2)) / 2)
    return crossover, 90.0 - math.degrees(math.atan(crossover / pole))


def network(frequency, gain):
    """Driving side, probe and load of a break whose loop gain at the load is gain(frequency)."""
    s = 2j * math.pi * frequency
    resistance = 200.0
    source = 1000.0 + 1.0 / (s * 1.0e-12)
    admittance = s * 1.2e-12 + 1.0 / 50e3
    forward = gain(frequency) * (1 + (source + resistance) * admittance)
    return forward, source, admittance, resistance


def runs(frequency, gain, injected_v=15e-6, injected_i=2e-6):
    """(v_x, v_y, i) of the voltage and current runs, solved from the network."""
    forward, source, admittance, resistance = network(frequency, gain)
    conductance = 1 / resistance
    # voltage run: g (vx - vy) + i = Y vy, vx = -H vy - Zx Y vy
    vx1, vy1 = np.linalg.solve([[conductance, -conductance - admittance], [1, forward + source * admittance]],
                               [-injected_v, 0])
    # current run: g (vx - vy) + i = Y vy, vx = -H vy - Zx g (vx - vy)
    vx2, vy2 = np.linalg.solve([[conductance, -conductance - admittance],
                                [1 + source * conductance, forward - source * conductance]],
                               [-injected_i, 0])
    return (vx1, vy1, injected_v), (vx2, vy2, injected_i)


# ----------------------------------------------------------------------------
# Loop gain at the break
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [20.8e6, 124.8e6, 228.8e6])
def test_break_recovers_loop_gain_and_probe(frequency):
    voltage_run, current_run = runs(frequency, integrator)
    gain, resistance = post.break_loop_gain(voltage_run, current_run)
    assert gain == pytest.approx(integrator(frequency), rel=1e-9)
    assert resistance == pytest.approx(200.0, rel=1e-9)


def test_swapped_runs_give_another_gain():
    voltage_run, current_run = runs(124.8e6, integrator)
    gain, _ = post.break_loop_gain(current_run, voltage_run)
    assert abs(gain - integrator(124.8e6)) > 0.5 * abs(integrator(124.8e6))


# ----------------------------------------------------------------------------
# Crossover and margin
# ----------------------------------------------------------------------------

def test_margin_of_integrator_with_pole_dense():
    frequencies = np.geomspace(10e6, 1e9, 400)
    margin, crossover = post.phase_margin(frequencies, [integrator(f) for f in frequencies])
    expected_crossover, expected_margin = integrator_margin()
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_margin_on_the_bench_tones():
    margin, crossover = post.phase_margin(TONES, [integrator(f) for f in TONES])
    expected_crossover, expected_margin = integrator_margin()
    assert crossover == pytest.approx(expected_crossover, rel=0.03)
    assert margin == pytest.approx(expected_margin, abs=1.5)


def test_margin_follows_the_pole():
    wide, _ = post.phase_margin(TONES, [integrator(f, pole=400e6) for f in TONES])
    narrow, _ = post.phase_margin(TONES, [integrator(f, pole=60e6) for f in TONES])
    assert wide == pytest.approx(integrator_margin(pole=400e6)[1], abs=1.5)
    assert narrow == pytest.approx(integrator_margin(pole=60e6)[1], abs=1.5)
    assert wide > narrow + 20


def test_positive_feedback_has_no_margin():
    margin, _ = post.phase_margin(TONES, [-integrator(f) for f in TONES])
    assert margin < -60


def two_crossings(first_phase, second_phase):
    magnitudes = [3.0, 0.5, 2.0, 0.5]
    phases = [first_phase, first_phase, second_phase, second_phase]
    frequencies = [50e6, 100e6, 150e6, 200e6]
    return frequencies, [m * np.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


@pytest.mark.parametrize("first, second, worst", [(-100.0, -150.0, 30.0), (-150.0, -100.0, 30.0)])
def test_worst_crossing_in_either_order(first, second, worst):
    frequencies, gains = two_crossings(first, second)
    margin, _ = post.phase_margin(frequencies, gains)
    assert margin == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("gains", [
    [0.5, 0.4, 0.3],
    [5.0, 4.0, 3.0],
    [2.0, 0.0, 0.5],
])
def test_no_crossing_fails(gains):
    with pytest.raises(MeasureError):
        post.phase_margin([50e6, 100e6, 150e6], gains)


# ----------------------------------------------------------------------------
# Whole measurement from waveform tables
# ----------------------------------------------------------------------------

def write_runs(folder, gain=integrator, tones=11, drift=1e-3):
    time = np.arange(0.0, START + LENGTH + 0.2e-9, 2e-12)
    frequencies = [k / LENGTH for k in range(1, tones + 1)]
    columns = {"gate_v.txt": {}, "gate_i.txt": {}}
    settling = drift * np.exp(-(time - START) / 30e-9)
    signals = {name: {"ctl": 1.0 + settling + 0.01 * np.cos(2 * math.pi * F16 * time),
                      "ctlg": 1.0 + settling + 0.003 * np.cos(2 * math.pi * 4 * F16 * time),
                      "inj_v": np.zeros_like(time), "inj_i": np.zeros_like(time)}
               for name in columns}
    for k, frequency in enumerate(frequencies):
        phase = -math.pi * k * (k + 1) / tones
        voltage_run, current_run = runs(frequency, gain)
        for name, run, injected in (("gate_v.txt", voltage_run, "inj_v"), ("gate_i.txt", current_run, "inj_i")):
            for column, phasor in zip(("ctl", "ctlg", injected), run):
                phasor = complex(phasor) * np.exp(1j * phase)
                signals[name][column] += np.real(phasor * np.exp(2j * math.pi * frequency * time))
    for name, values in signals.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("time ctl ctlg inj_v inj_i\n")
            for row in zip(time, values["ctl"], values["ctlg"], values["inj_v"], values["inj_i"]):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, "marks.txt"), "w") as handle:
        handle.write(f"window loop {START:.6e}\nlength loop {LENGTH:.6e}\ntones loop {tones}\n")


def test_tables_give_the_known_margin(tmp_path):
    write_runs(str(tmp_path))
    figures = post.gate_loop(str(tmp_path))
    expected, _ = post.phase_margin(TONES, [integrator(f) for f in TONES])
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert figures["probe_ohm"] == pytest.approx(200.0, rel=1e-3)

    # the drift's curvature leaks into the lowest tone, one cycle in the window
    for frequency, tolerance_db, tolerance_deg in [(TONES[0], 1.0, 10.0)] + [(f, 0.2, 1.0) for f in TONES[1:]]:
        megahertz = round(frequency / 1e6)
        assert figures[f"gain_db_{megahertz}mhz"] == pytest.approx(20 * math.log10(abs(integrator(frequency))),
                                                                  abs=tolerance_db)
        assert figures[f"phase_deg_{megahertz}mhz"] == pytest.approx(math.degrees(np.angle(integrator(frequency))),
                                                                    abs=tolerance_deg)


def test_settling_drift_stays_out_of_the_margin(tmp_path):
    write_runs(str(tmp_path), drift=5e-3)
    figures = post.gate_loop(str(tmp_path))
    expected, _ = post.phase_margin(TONES, [integrator(f) for f in TONES])
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


def test_tables_of_a_slower_pole_give_less_margin(tmp_path):
    write_runs(str(tmp_path), gain=lambda f: integrator(f, pole=60e6))
    figures = post.gate_loop(str(tmp_path))
    assert figures["phase_margin_deg"] == pytest.approx(integrator_margin(pole=60e6)[1], abs=1.5)


def test_garbled_marks_fail(tmp_path):
    write_runs(str(tmp_path))
    (tmp_path / "marks.txt").write_text(f"window loop {START}\nlength loop {LENGTH}\n")
    with pytest.raises(MeasureError):
        post.gate_loop(str(tmp_path))


def test_run_without_injection_fails(tmp_path):
    write_runs(str(tmp_path))
    path = tmp_path / "gate_i.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:4] + ["0"]) if n else " ".join(row) for n, row in enumerate(rows)))
    with pytest.raises(MeasureError):
        post.gate_loop(str(tmp_path))


def test_missing_table_fails_the_script(tmp_path):
    write_runs(str(tmp_path))
    os.remove(tmp_path / "gate_i.txt")
    result = subprocess.run([sys.executable, POST, "gate_loop", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout

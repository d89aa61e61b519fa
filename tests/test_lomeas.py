# ----------------------------------------------------------------------------
# test_lomeas.py   Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import lomeas  # noqa: E402
from lomeas import CARRIER, F16, F2, F_REP, T_REP  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

def time_axis(stop, step=0.5e-12, seed=7):
    """Uneven steps as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = step * (0.6 + 0.8 * rng.random(int(stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def spoil_run(folder, deck, log):
    """Put another deck or log in a run folder; a log of "" removes it."""
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if log == "":
        (folder / "run.log").unlink()
    elif log is not None:
        (folder / "run.log").write_text(log)


def tone(time, frequency, amplitude, phase_deg=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def quadrature(time, frequency, amplitude, lag_deg=90.0):
    return tone(time, frequency, amplitude), tone(time, frequency, amplitude, -lag_deg)


def square(time, frequency, amplitude, top=15):
    """Band-limited square wave: odd harmonics up to 'top'."""
    wave = np.zeros_like(time)
    for m in range(1, top + 1, 2):
        wave += (4 / math.pi) * ((-1) ** ((m - 1) // 2)) / m * np.cos(2 * math.pi * m * frequency * time)
    return amplitude * wave


def db(value):
    return 10 ** (value / 20)


def spectrum_table(channels):
    """One window per channel; channels maps name to (i, q) functions of time."""
    stop = (1.5 * len(channels) + 1) * T_REP
    time = time_axis(stop)
    lo_i = np.zeros_like(time)
    lo_q = np.zeros_like(time)
    windows = []
    for index, (channel, (make_i, make_q)) in enumerate(channels.items()):
        start = (1.5 * index + 0.25) * T_REP
        inside = (time >= start - 0.1 * T_REP) & (time <= start + 1.1 * T_REP)
        lo_i[inside] = make_i(time[inside])
        lo_q[inside] = make_q(time[inside])
        windows.append((channel, start))
    return {"time": time, "lo_i": lo_i, "lo_q": lo_q}, windows


def ssb(channel, amplitude=0.25, image_db=-60.0, lag_deg=90.0):
    carrier = CARRIER[channel]
    image = lomeas.image_frequency(channel)

    def make_i(t):
        return tone(t, carrier, amplitude) + tone(t, image, amplitude * db(image_db))

    def make_q(t):
        return tone(t, carrier, amplitude, -lag_deg) + tone(t, image, amplitude * db(image_db), 90.0)

    return make_i, make_q


def plain(channel, amplitude=0.25, lag_deg=90.0):
    carrier = CARRIER[channel]
    return (lambda t: tone(t, carrier, amplitude),
            lambda t: tone(t, carrier, amplitude, -lag_deg))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_frequency_plan():
    assert CARRIER["ch1"] == pytest.approx(3494.4e6)
    assert CARRIER["ch2"] == pytest.approx(3993.6e6)
    assert CARRIER["ch3"] == pytest.approx(4492.8e6)
    assert T_REP == pytest.approx(4.00641e-9, rel=1e-5)


def test_tone_amplitude_and_phase():
    time = time_axis(2 * T_REP)
    spectrum = lomeas.Spectrum(time, tone(time, CARRIER["ch3"], 0.2, 30.0), 0.3 * T_REP)
    value = spectrum.tone(CARRIER["ch3"])
    phase = math.degrees(np.angle(value)) - math.degrees(2 * math.pi * CARRIER["ch3"] * 0.3 * T_REP)
    assert abs(value) == pytest.approx(0.2, rel=1e-3)
    assert lomeas.wrap_degrees(phase - 30.0) == pytest.approx(0.0, abs=0.1)


def test_ssb_pair_image_level():
    table, windows = spectrum_table({"ch1": ssb("ch1", image_db=-33.0), "ch3": ssb("ch3", image_db=-33.0)})
    figures = lomeas.spectrum_figures(table, windows)
    assert figures["image_dbc"] == pytest.approx(-33.0, abs=0.05)
    assert figures["amplitude_mvppd"] == pytest.approx(500.0, rel=2e-3)
    assert figures["iq_phase_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["balance_db"] == pytest.approx(0.0, abs=0.01)


def test_image_worst_in_both_orders():
    for first, second in ((-35.0, -31.0), (-31.0, -35.0)):
        table, windows = spectrum_table({"ch1": ssb("ch1", image_db=first), "ch3": ssb("ch3", image_db=second)})
        assert lomeas.spectrum_figures(table, windows)["image_dbc"] == pytest.approx(-31.0, abs=0.05)


def test_image_is_taken_on_the_other_sideband():
    # a tone at the carrier's own frequency offset by +F16 is a spur, not the image
    make_i, make_q = plain("ch3")
    table, windows = spectrum_table({
        "ch1": ssb("ch1"),
        "ch3": (lambda t: make_i(t) + tone(t, CARRIER["ch3"] + F16, 0.25 * db(-28.0)), make_q),
    })
    figures = lomeas.spectrum_figures(table, windows)
    assert figures["image_dbc"] < -55.0
    assert figures["spur_dbc"] == pytest.approx(-28.0, abs=0.05)


def test_square_wave_spur_not_harmonics():
    carrier = CARRIER["ch1"]
    spur = carrier + 3 * F16

    def make_i(t):
        return square(t, carrier, 0.2) + tone(t, spur, (4 / math.pi) * 0.2 * db(-30.0))

    def make_q(t):
        return square(t - 0.25 / carrier, carrier, 0.2)

    table, windows = spectrum_table({"ch1": (make_i, make_q), "ch3": ssb("ch3")})
    figures = lomeas.spectrum_figures(table, windows)
    assert figures["spur_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert figures["harmonic_dbc"] == pytest.approx(20 * math.log10(1 / 3), abs=0.1)


def test_ripple_sideband():
    make_i, make_q = plain("ch3")
    table, windows = spectrum_table({
        "ch1": ssb("ch1"),
        "ch3": (lambda t: make_i(t) + tone(t, CARRIER["ch3"] - F_REP, 0.25 * db(-45.0)), make_q),
    })
    figures = lomeas.spectrum_figures(table, windows)
    assert figures["ripple_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["spur_dbc"] < -55.0


def test_amplitude_least_in_both_orders():
    for amplitude_i, amplitude_q in ((0.2, 0.15), (0.15, 0.2)):
        carrier = CARRIER["ch3"]
        channel = (lambda t: tone(t, carrier, amplitude_i), lambda t: tone(t, carrier, amplitude_q, -90.0))
        table, windows = spectrum_table({"ch1": ssb("ch1"), "ch3": channel})
        assert lomeas.spectrum_figures(table, windows)["amplitude_mvppd"] == pytest.approx(300.0, rel=2e-3)


def test_balance_in_both_orders():
    for first, second in ((0.25, 0.2), (0.2, 0.25)):
        table, windows = spectrum_table({"ch1": ssb("ch1", first), "ch3": ssb("ch3", second)})
        expected = 20 * math.log10(0.25 / 0.2)
        assert lomeas.spectrum_figures(table, windows)["balance_db"] == pytest.approx(expected, abs=0.01)


def test_iq_phase_error_sign_and_swap():
    table, windows = spectrum_table({"ch1": ssb("ch1", lag_deg=93.0), "ch3": ssb("ch3", lag_deg=88.5)})
    assert lomeas.spectrum_figures(table, windows)["iq_phase_deg"] == pytest.approx(3.0, abs=0.05)

    # I and Q swapped: Q leads by 90 degrees
    make_i, make_q = plain("ch3")
    table, windows = spectrum_table({"ch1": ssb("ch1"), "ch3": (make_q, make_i)})
    assert lomeas.spectrum_figures(table, windows)["iq_phase_deg"] == pytest.approx(180.0, abs=0.1)


def test_spur_list_excludes_image_and_harmonics():
    spurs = lomeas.spur_frequencies("ch1")
    assert not any(abs(f - CARRIER["ch3"]) < 1.0 for f in spurs)
    assert not any(abs(f - 2 * CARRIER["ch1"]) < 1.0 for f in spurs)
    assert any(abs(f - F2) < 1.0 for f in spurs)
    assert max(spurs) <= 2 * lomeas.F0 + 1.0
    assert any(abs(f - F2) < 1.0 for f in lomeas.spur_frequencies("ch3"))
    assert not any(abs(f - F2) < 1.0 for f in lomeas.spur_frequencies("ch2"))


def test_window_outside_record_fails():
    table, windows = spectrum_table({"ch1": ssb("ch1"), "ch3": ssb("ch3")})
    with pytest.raises(lomeas.MeasureError):
        lomeas.spectrum_figures(table, [("ch1", windows[0][1]), ("ch3", windows[1][1] + 10 * T_REP)])


def test_single_channel_cannot_give_balance():
    table, windows = spectrum_table({"ch1": ssb("ch1")})
    with pytest.raises(lomeas.MeasureError):
        lomeas.spectrum_figures(table, windows)


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

def function_table(frequency, amplitude, lag_deg=90.0):
    time = time_axis(2 * T_REP)
    lo_i, lo_q = quadrature(time, frequency, amplitude, lag_deg)
    return {"time": time, "lo_i": lo_i, "lo_q": lo_q}


def test_channel_check_passes_a_good_channel():
    check = lomeas.channel_check(function_table(CARRIER["ch1"], 0.1), "ch1", 0.5 * T_REP)
    assert check["ok"]
    assert check["swing_i_mvppd"] == pytest.approx(200.0, rel=1e-2)


def test_channel_check_catches_frequency_amplitude_and_swap():
    assert not lomeas.channel_check(function_table(CARRIER["ch1"] * 1.002, 0.1), "ch1", 0.5 * T_REP)["ok"]
    assert not lomeas.channel_check(function_table(CARRIER["ch1"], 0.04), "ch1", 0.5 * T_REP)["ok"]
    assert not lomeas.channel_check(function_table(CARRIER["ch1"], 0.1, -90.0), "ch1", 0.5 * T_REP)["ok"]
    assert not lomeas.channel_check(function_table(CARRIER["ch2"], 0.1), "ch1", 0.5 * T_REP)["ok"]


def test_mean_power():
    time = time_axis(2 * T_REP)
    table = {"time": time, "p_vcc": 0.1 + 0.01 * np.cos(2 * math.pi * F_REP * time),
             "p_vlogic": np.full_like(time, 0.002)}
    assert lomeas.mean_power(table, 0.5 * T_REP, T_REP) == pytest.approx(0.102, rel=1e-3)


# ----------------------------------------------------------------------------
# Hop settling
# ----------------------------------------------------------------------------

def hop_record(make, edge=1e-9, length=11e-9):
    time = time_axis(edge + length, step=1e-12)
    value = make(time)
    return time, value, edge, edge + length


def test_carrier_with_minus_25_dbc_tone_settles_at_once():
    carrier = CARRIER["ch1"]
    time, value, edge, stop = hop_record(
        lambda t: tone(t, carrier, 0.2) + tone(t, carrier + 4 * F16, 0.2 * db(-25.0)))
    assert lomeas.settle_time(time, value, edge, stop) < 0.02e-9


def test_exponential_amplitude_settling():
    carrier = CARRIER["ch3"]
    tau = 0.5e-9
    edge = 1e-9

    def make(t):
        growth = 1.0 - 0.5 * np.exp(-np.clip(t - edge, 0.0, None) / tau)
        return 0.2 * growth * np.cos(2 * math.pi * carrier * t)

    time, value, edge, stop = hop_record(make, edge)
    settle = lomeas.settle_time(time, value, edge, stop)
    # within 1 dB once 0.5*exp(-t/tau) < 1 - 10**(-1/20), at 0.76 ns
    assert 0.72e-9 < settle < 0.76e-9 + 1.0 / carrier


def test_frequency_step_settling():
    edge = 1e-9
    switch = edge + 2.0e-9

    def make(t):
        phase = np.where(t < switch, 2 * math.pi * CARRIER["ch1"] * t,
                         2 * math.pi * CARRIER["ch1"] * switch + 2 * math.pi * CARRIER["ch3"] * (t - switch))
        return 0.2 * np.cos(phase)

    time, value, edge, stop = hop_record(make, edge)
    settle = lomeas.settle_time(time, value, edge, stop)
    assert 1.9e-9 < settle < 2.0e-9 + 1.0 / CARRIER["ch3"]


def test_dead_output_does_not_settle():
    time, value, edge, stop = hop_record(lambda t: np.zeros_like(t))
    assert lomeas.settle_time(time, value, edge, stop) == pytest.approx(stop - edge)


def test_hop_worst_in_both_orders():
    edge_a, edge_b, stop = 1e-9, 12e-9, 23e-9
    time = time_axis(stop, step=1e-12)
    for slow_first in (True, False):
        taus = (0.5e-9, 0.1e-9) if slow_first else (0.1e-9, 0.5e-9)

        def make(t):
            tau = np.where(t < edge_b, taus[0], taus[1])
            start = np.where(t < edge_b, edge_a, edge_b)
            growth = 1.0 - 0.5 * np.exp(-np.clip(t - start, 0.0, None) / tau)
            return 0.2 * growth * np.cos(2 * math.pi * CARRIER["ch3"] * t)

        value = make(time)
        table = {"time": time, "lo_i": value, "lo_q": value}
        worst, each = lomeas.hop_figures(table, [("a", edge_a), ("b", edge_b)], stop)
        assert 0.72 < worst < 1.0
        assert each["a" if slow_first else "b"] == pytest.approx(worst)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails():
    with pytest.raises(lomeas.MeasureError):
        lomeas.read_table(os.path.join(CASES, "no_such_file.txt"))


@pytest.mark.parametrize("name", ["garbled_table.txt", "header_only.txt", "ragged_table.txt",
                                  "backwards_time.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(lomeas.MeasureError):
        lomeas.read_table(os.path.join(CASES, name))


def test_garbled_marks_fail():
    with pytest.raises(lomeas.MeasureError):
        lomeas.read_marks(os.path.join(CASES, "garbled_marks.txt"))


def test_post_exits_non_zero_on_missing_waveform(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "post.py"), "spectrum", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "figure" not in result.stdout


def write_run(folder, name, table, windows):
    names = list(table)
    with open(folder / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[n] for n in names)):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    with open(folder / "marks.txt", "w") as handle:
        for channel, start in windows:
            handle.write(f"window {channel} {start:.12e}\n")
    (folder / "run.sp").write_text(RUN_DECK)
    (folder / "run.log").write_text("Total analysis time (seconds) = 1.5\n")


RUN_DECK = "bench\n.option method=trap reltol=1e-4 warn=1 maxwarns=100\n.end\n"
SOA_LINE = ("Instance: q.xdut.xbias.xqef.qnpn13g2 Model: xdut.xbias.xqef:npn13g2_nx_vbic "
            "Time: 8.028e-10 |Vce|=1.76616 has exceeded Vce_max=1.6\n")


def run_post(bench, folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "post.py"), bench, str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_post_prints_spectrum_figures(tmp_path):
    table, windows = spectrum_table({"ch1": ssb("ch1", image_db=-34.0), "ch3": ssb("ch3", image_db=-36.0)})
    table["p_vcc"] = np.full_like(table["time"], 0.12)
    table["p_vlogic"] = np.full_like(table["time"], 0.002)
    write_run(tmp_path, "spectrum.txt", table, windows)
    figures = run_post("spectrum", tmp_path)
    assert figures["image_dbc"] == pytest.approx(-34.0, abs=0.05)
    assert figures["channels_ok"] == 2
    assert figures["power_mw"] == pytest.approx(122.0, rel=1e-3)


def test_post_spectrum_without_power_fails(tmp_path):
    table, windows = spectrum_table({"ch1": ssb("ch1"), "ch3": ssb("ch3")})
    write_run(tmp_path, "spectrum.txt", table, windows)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "post.py"), "spectrum", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "p_vcc" in result.stderr


def test_channel_frequency_with_a_spur():
    # channel 1 with the -26.6 dBc product at 12480 MHz that fast_cold shows
    time = time_axis(2 * T_REP)
    carrier = CARRIER["ch1"]
    spur = 3 * F2 + F16
    # at this spur phase the first and last crossings alone give 0.114%
    value_i = tone(time, carrier, 0.24) + tone(time, spur, 0.24 * db(-26.6), 130.0)
    value_q = tone(time, carrier, 0.24, -90.0) + tone(time, spur, 0.24 * db(-26.6), 40.0)
    table = {"time": time, "lo_i": value_i, "lo_q": value_q}
    check = lomeas.channel_check(table, "ch1", 0.5 * T_REP)
    assert check["freq_error_i"] < 4e-4
    assert check["ok"]


def test_post_spectrum_counts_channels(tmp_path):
    table, windows = spectrum_table({"ch2": plain("ch2", 0.1), "ch1": plain("ch1", 0.1),
                                     "ch3": plain("ch3", 0.1, lag_deg=-90.0)})
    table["p_vcc"] = np.full_like(table["time"], 0.11)
    table["p_vlogic"] = np.full_like(table["time"], 0.001)
    write_run(tmp_path, "spectrum.txt", table, windows)
    figures = run_post("spectrum", tmp_path)
    assert figures["channels_ok"] == 2
    assert figures["ch3_ok"] == 0
    assert figures["power_mw"] == pytest.approx(111.0, rel=1e-3)


def test_select_edges_names_and_times():
    time = np.linspace(0.0, 40e-9, 40001)
    chan1 = np.where((time < 10e-9) | (time > 20e-9), 1.2, 0.0)
    chan0 = np.where(time > 10.01e-9, 1.2, 0.0)
    table = {"time": time, "chan1": chan1, "chan0": chan0}
    edges = lomeas.select_edges(table, after=5e-9)
    assert [name for name, _ in edges] == ["2to1", "1to3"]
    assert edges[0][1] == pytest.approx(10e-9, abs=2e-12)
    assert edges[1][1] == pytest.approx(20e-9, abs=2e-12)


def test_interpolation_floor_at_coarse_steps():
    # ngspice's 2 ps steps must leave no tone within 130 dB of a 4.5 GHz carrier
    time = time_axis(2 * T_REP, step=2e-12)
    make_i, make_q = plain("ch3")
    spectrum = lomeas.Spectrum(time, make_i(time), 0.5 * T_REP)
    figures = lomeas.output_figures(spectrum, "ch3")
    assert figures["spur_dbc"] < -130.0
    assert figures["harmonic_dbc"] < -130.0
    assert figures["image_dbc"] < -130.0


@pytest.mark.parametrize("on_q", [False, True])
def test_spur_and_ripple_on_either_output(on_q):
    carrier = CARRIER["ch3"]
    make_i, make_q = plain("ch3")

    def planted(make, t):
        return (make(t) + tone(t, carrier + 2 * F16, 0.25 * db(-28.0))
                + tone(t, carrier + F_REP, 0.25 * db(-43.0)))

    channel = ((make_i, lambda t: planted(make_q, t)) if on_q else (lambda t: planted(make_i, t), make_q))
    table, windows = spectrum_table({"ch1": ssb("ch1"), "ch3": channel})
    figures = lomeas.spectrum_figures(table, windows)
    assert figures["spur_dbc"] == pytest.approx(-28.0, abs=0.05)
    assert figures["ripple_dbc"] == pytest.approx(-43.0, abs=0.05)


def test_iq_phase_worst_in_both_orders():
    for first, second in ((93.0, 88.5), (88.5, 93.0)):
        table, windows = spectrum_table({"ch1": ssb("ch1", lag_deg=first), "ch3": ssb("ch3", lag_deg=second)})
        assert lomeas.spectrum_figures(table, windows)["iq_phase_deg"] == pytest.approx(3.0, abs=0.05)


def test_power_worst_window_in_both_orders(tmp_path):
    for powers in ((0.10, 0.12, 0.11), (0.12, 0.10, 0.11)):
        table, windows = spectrum_table({"ch2": plain("ch2", 0.1), "ch1": plain("ch1", 0.1), "ch3": plain("ch3", 0.1)})
        p_vcc = np.zeros_like(table["time"])
        for (_, start), power in zip(windows, powers):
            p_vcc[(table["time"] >= start - 0.1 * T_REP) & (table["time"] <= start + 1.1 * T_REP)] = power
        table["p_vcc"] = p_vcc
        table["p_vlogic"] = np.zeros_like(table["time"])
        write_run(tmp_path, "spectrum.txt", table, windows)
        assert run_post("spectrum", tmp_path)["power_mw"] == pytest.approx(120.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Safe-operating-area warnings
# ----------------------------------------------------------------------------

def spectrum_run(folder):
    table, windows = spectrum_table({"ch1": ssb("ch1"), "ch3": ssb("ch3")})
    table["p_vcc"] = np.full_like(table["time"], 0.12)
    table["p_vlogic"] = np.full_like(table["time"], 0.002)
    write_run(folder, "spectrum.txt", table, windows)


def test_soa_warnings_counted(tmp_path):
    spectrum_run(tmp_path)
    figures = run_post("spectrum", tmp_path)
    assert figures["soa_warnings"] == 0
    assert figures["soa_powerup_warnings"] == 0
    late = SOA_LINE.replace("8.028e-10", "3.0e-08")
    (tmp_path / "run.log").write_text("Note: start\n" + 2 * SOA_LINE + 3 * late + "Total analysis time (seconds) = 1.5\n")
    figures = run_post("spectrum", tmp_path)
    assert figures["soa_warnings"] == 3
    assert figures["soa_powerup_warnings"] == 2


def post_fails(bench, folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "post.py"), bench, str(folder)],
                            capture_output=True, text=True)
    return result.returncode != 0


NO_TIME = SOA_LINE.replace("Time: 8.028e-10 ", "")


@pytest.mark.parametrize("deck, log", [
    ("bench\n.option method=trap warn=1\n.end\n", None),
    ("bench\n.option method=trap warn=1 maxwarns=4\n.end\n", 4 * SOA_LINE),
    (None, NO_TIME),
    ("bench\n.option method=trap reltol=1e-4\n.end\n", None),
    (None, ""),
], ids=["no cap", "at the cap", "no time", "no option", "no log"])
def test_soa_bad_input_fails(tmp_path, deck, log):
    spectrum_run(tmp_path)
    spoil_run(tmp_path, deck, log)
    assert post_fails("spectrum", tmp_path)


# ----------------------------------------------------------------------------
# Trim bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.25, 0.20), (0.20, 0.25)])
def test_trim_balance_in_both_orders(tmp_path, first, second):
    table, windows = spectrum_table({"ch1": ssb("ch1", amplitude=first), "ch3": ssb("ch3", amplitude=second)})
    write_run(tmp_path, "trim.txt", table, windows)
    figures = run_post("trim", tmp_path)
    assert figures["balance_db"] == pytest.approx(20 * math.log10(0.25 / 0.20), abs=0.01)
    assert figures["ch1_i_mvppd"] == pytest.approx(2000 * first, rel=1e-3)
    assert figures["ch3_q_mvppd"] == pytest.approx(2000 * second, rel=1e-3)


def test_trim_needs_both_channels(tmp_path):
    table, windows = spectrum_table({"ch1": ssb("ch1")})
    write_run(tmp_path, "trim.txt", table, windows)
    assert post_fails("trim", tmp_path)


def trim_sweep(folder, balances):
    for code, ratio in enumerate(balances):
        run = folder / "spec" / "trim_sweep" / f"typical_temp_27.0_trim_force_{code}.0"
        run.mkdir(parents=True)
        table, windows = spectrum_table({"ch1": ssb("ch1", amplitude=0.2 * ratio), "ch3": ssb("ch3", amplitude=0.2)})
        write_run(run, "trim.txt", table, windows)


def summary(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_summary.py"), str(folder), "typical"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("balances, best", [((0.7, 0.8, 0.9, 1.05, 1.2, 1.3, 1.4, 1.5), 3),
                                            ((1.5, 1.4, 1.3, 1.2, 0.97, 0.9, 0.8, 0.7), 4)])
def test_trim_summary_best_code(tmp_path, balances, best):
    trim_sweep(tmp_path, balances)
    result = summary(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"best typical code {best} " in result.stdout


def test_trim_summary_missing_code_fails(tmp_path):
    trim_sweep(tmp_path, (0.7, 0.8, 0.9, 1.05, 1.2, 1.3, 1.4))
    assert summary(tmp_path).returncode != 0


# ----------------------------------------------------------------------------
# Envelope settling (gate amplitude loop)
# ----------------------------------------------------------------------------

def envelope_record(amplitude, stop=40e-9, step=5e-12):
    time = np.arange(0.0, stop + step / 2, step)
    return time, amplitude(time) * np.sin(2 * math.pi * F16 * time)


def test_envelope_reads_each_period():
    time, value = envelope_record(lambda t: np.where(t < 10e-9, 0.1, 0.3))
    found = lomeas.envelope(time, value, F16, 4e-9, 20e-9)
    assert found[0][1] == pytest.approx(0.1, rel=1e-3)
    assert found[-1][1] == pytest.approx(0.3, rel=1e-3)
    assert len(found) == 7


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_envelope_settle_exponential(sign):
    # 2% once 0.5*exp(-t/tau) < 0.02, at tau*ln(25) = 9.66 ns, from above or below
    tau = 3e-9
    time, value = envelope_record(lambda t: 0.26 * (1.0 + sign * 0.5 * np.exp(-t / tau)))
    settle = lomeas.envelope_settle(time, value, F16, 2e-9, 30e-9)
    assert 9.66e-9 < settle < 9.66e-9 + 1.0 / F16


def test_envelope_settle_catches_late_ringing():
    def amplitude(t):
        ring = np.where((t > 15e-9) & (t < 17e-9), 0.05, 0.0)
        return 0.26 * (1.0 + ring)
    time, value = envelope_record(amplitude)
    settle = lomeas.envelope_settle(time, value, F16, 2e-9, 30e-9)
    assert 17e-9 < settle < 17e-9 + 1.0 / F16


def test_envelope_settle_already_settled_gives_start():
    time, value = envelope_record(lambda t: 0.26 + 0.0 * t)
    assert lomeas.envelope_settle(time, value, F16, 2e-9, 30e-9) == pytest.approx(2e-9)


def test_envelope_settle_drift_fails():
    time, value = envelope_record(lambda t: 0.1 + 0.01 * t / 1e-9)
    with pytest.raises(lomeas.MeasureError):
        lomeas.envelope_settle(time, value, F16, 2e-9, 30e-9)


def test_envelope_settle_outside_record_fails():
    time, value = envelope_record(lambda t: 0.26 + 0.0 * t, stop=20e-9)
    with pytest.raises(lomeas.MeasureError):
        lomeas.envelope_settle(time, value, F16, 2e-9, 30e-9)


def test_envelope_settle_dead_reference_fails():
    time, value = envelope_record(lambda t: np.where(t < 25e-9, 0.26, 0.0))
    with pytest.raises(lomeas.MeasureError):
        lomeas.envelope_settle(time, value, F16, 2e-9, 30e-9)

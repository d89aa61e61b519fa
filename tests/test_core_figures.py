# ----------------------------------------------------------------------------
# test_core_figures.py   Known-answer tests of the core bench figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from lomeas import CARRIER, F2, F16, F_REP, T_REP  # noqa: E402
from test_lomeas import spoil_run, time_axis  # noqa: E402

POST = os.path.join(ROOT, "measure", "post.py")
STARTS = {"ch1": 3.0 * T_REP, "ch3": 4.5 * T_REP}
COLUMNS = ("tank_i", "tank_q", "gate_i", "gate_q", "pair_diff", "pair_sum", "ctl",
           "follow_ip", "follow_in", "follow_qp", "follow_qn")
FOLLOWERS = COLUMNS[-4:]
DECK = "core bench\n.option method=gear reltol=1e-4 klu\n.option warn=1 maxwarns=1000000\n.end\n"


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def cosine(time, frequency, amplitude, phase_deg=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def db(value):
    return 10 ** (value / 20)


def third_product(channel):
    return F2 - 3.0 * (CARRIER[channel] - F2)


def channel_signals(time, channel, tank=0.15, image_db=-45.0, third_db=-35.0,
                    gate=0.2, gate_third_db=-22.0, gate_lag_deg=90.0, pair=1.0e-3,
                    pair_third_db=-30.0, tail=2.5e-3, upper_db=(-60.0, -62.0), lower_db=(-70.0, -66.0),
                    far_db=-80.0, gate_ripple_db=-50.0, ctl_ripple=2.0e-3, swings=(0.5, 0.7, 0.9, 0.6)):
    """One channel's columns, with every tone a bin of the 4.006 ns window.

    upper_db and lower_db place the ripple sidebands at the carrier plus and
    minus 249.6 MHz on tank_i and tank_q, and far_db a ripple tone three
    bins above the carrier on tank_i. Each follower's current swings by its
    share of swings about 1.5 mA.
    """
    image = 2 * F2 - CARRIER[channel]
    carrier = CARRIER[channel]
    tank_i = (cosine(time, carrier, tank)
              + cosine(time, image, tank * db(image_db), 40.0)
              + cosine(time, third_product(channel), tank * db(third_db), 70.0)
              + cosine(time, carrier + F_REP, tank * db(upper_db[0]), 15.0)
              + cosine(time, carrier - F_REP, tank * db(lower_db[0]), 25.0)
              + cosine(time, carrier + 3 * F_REP, tank * db(far_db), 35.0))
    tank_q = (cosine(time, carrier, tank, -90.0)
              + cosine(time, image, tank * db(image_db - 6.0), 10.0)
              + cosine(time, third_product(channel), tank * db(third_db - 6.0), 20.0)
              + cosine(time, carrier + F_REP, tank * db(upper_db[1]), 45.0)
              + cosine(time, carrier - F_REP, tank * db(lower_db[1]), 55.0))
    gate_i = (cosine(time, F16, gate / 2) + cosine(time, 3 * F16, gate / 2 * db(gate_third_db))
              + cosine(time, F_REP, gate / 2 * db(gate_ripple_db), 30.0))
    gate_q = cosine(time, F16, gate / 2, -gate_lag_deg) + cosine(time, F_REP, gate / 2 * db(gate_ripple_db - 3.0))
    ctl = 0.9 + cosine(time, F_REP, ctl_ripple, 60.0) + cosine(time, F16, 5.0e-3)
    followers = [1.5e-3 * (1.0 + swing * np.cos(2 * math.pi * F16 * time + phase))
                 for swing, phase in zip(swings, (0.0, math.pi, math.pi / 2, -math.pi / 2))]

    # both tones peak together at t = 0, so the largest |pair_diff| is their sum
    pair_diff = cosine(time, F16, pair) + cosine(time, 3 * F16, pair * db(pair_third_db))
    pair_sum = np.full_like(time, tail)
    return dict(zip(COLUMNS, (tank_i, tank_q, gate_i, gate_q, pair_diff, pair_sum, ctl, *followers)))


def core_table(settings, gate_envelope=None):
    """Channels 1 and 3 back to back; settings maps a channel to its keywords.

    The gates run from the start of the record, with the first channel's
    amplitude times gate_envelope(time) before its window, as the loop sets it.
    """
    time = time_axis(6.0 * T_REP, seed=3)
    table = {"time": time}
    table.update({name: np.zeros_like(time) for name in COLUMNS})
    first = min(STARTS.values())
    for channel, start in STARTS.items():
        inside = (time >= start - 0.2 * T_REP) & (time <= start + 1.2 * T_REP)
        signals = channel_signals(time, channel, **settings.get(channel, {}))
        for name in COLUMNS:
            span = inside
            if name.startswith("gate") and start == first:
                span = time <= start + 1.2 * T_REP
                if gate_envelope is not None:
                    signals[name] = signals[name] * np.where(time < start, gate_envelope(time), 1.0)
            table[name] = np.where(span, signals[name], table[name])
    return table


def write_run(folder, table, windows=STARTS):
    names = list(table)
    with open(folder / "core.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[n] for n in names)):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    with open(folder / "marks.txt", "w") as handle:
        for channel, start in windows.items():
            handle.write(f"window {channel} {start:.12e}\n")
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log").write_text("Total analysis time (seconds) = 1.5\n")


def post(folder):
    return subprocess.run([sys.executable, POST, "core", str(folder)], capture_output=True, text=True)


def figures(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_tank_gate_and_pair_figures(tmp_path):
    write_run(tmp_path, core_table({}))
    found = figures(tmp_path)
    for channel in ("ch1", "ch3"):
        assert found[f"{channel}_tank_i_mvppd"] == pytest.approx(300.0, rel=1e-3)
        assert found[f"{channel}_tank_q_mvppd"] == pytest.approx(300.0, rel=1e-3)
        assert found[f"{channel}_image_dbc"] == pytest.approx(-45.0, abs=0.05)
        assert found[f"{channel}_h3_dbc"] == pytest.approx(-35.0, abs=0.05)
        assert found[f"{channel}_gate_i_mvppd"] == pytest.approx(200.0, rel=1e-3)
        assert found[f"{channel}_gate_q_mvppd"] == pytest.approx(200.0, rel=1e-3)
        assert found[f"{channel}_pair_h3_dbc"] == pytest.approx(-30.0, abs=0.05)
        assert found[f"{channel}_steering"] == pytest.approx(1.0e-3 * (1 + db(-30.0)) / 2.5e-3, rel=2e-3)
    assert found["gate_h3_dbc"] == pytest.approx(-22.0, abs=0.05)
    assert found["balance_db"] == pytest.approx(0.0, abs=0.01)


def test_third_product_is_on_the_far_side_of_f0_over_2(tmp_path):
    # a tone planted on the near side (f0/2 - 3*f0/16 on channel 1) must not count
    table = core_table({"ch1": {"third_db": -80.0}, "ch3": {"third_db": -80.0}})
    time = table["time"]
    near = F2 + 3.0 * (CARRIER["ch1"] - F2)
    table["tank_i"] = table["tank_i"] + cosine(time, near, 0.15 * db(-20.0))
    write_run(tmp_path, table)
    found = figures(tmp_path)
    assert found["ch1_h3_dbc"] == pytest.approx(-80.0, abs=0.5)


@pytest.mark.parametrize("lag, error", [(93.0, 3.0), (87.0, -3.0)])
def test_gate_quadrature_error_has_its_sign(tmp_path, lag, error):
    write_run(tmp_path, core_table({"ch1": {"gate_lag_deg": lag}}))
    found = figures(tmp_path)
    assert found["ch1_gate_phase_error_deg"] == pytest.approx(error, abs=0.01)
    assert found["ch3_gate_phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert found["gate_phase_error_deg"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_gate_settling_time(tmp_path, sign):
    # 0.3*exp(-t/2 ns) averages 2.6% over the period from 4.003 ns and 0.94%
    # over the next, so the gates settle at the end of that period, 6.006 ns
    tau = 2.0e-9
    write_run(tmp_path, core_table({}, lambda t: 1.0 + sign * 0.3 * np.exp(-t / tau)))
    found = figures(tmp_path)
    assert found["gate_settle_ns"] == pytest.approx(2.0 + 2e9 / F16, abs=1e-3)


def test_gate_still_moving_before_the_window_fails(tmp_path):
    # the period that ends at the window is 10% low, so nothing tells settling from drift
    write_run(tmp_path, core_table({}, lambda t: np.where(t > 2.0e-9, 0.9, 1.0)))
    result = post(tmp_path)
    assert result.returncode != 0
    assert "band" in result.stderr


# ----------------------------------------------------------------------------
# Worst of the windows, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [("ch1", "ch3"), ("ch3", "ch1")])
def test_worst_window_in_both_orders(tmp_path, low, high):
    settings = {
        low: {"gate": 0.12, "tank": 0.10, "image_db": -41.0, "third_db": -28.0, "pair": 1.5e-3,
              "pair_third_db": -24.0},
        high: {"gate": 0.20, "tank": 0.15, "image_db": -47.0, "third_db": -35.0, "pair": 1.0e-3,
               "pair_third_db": -30.0},
    }
    write_run(tmp_path, core_table(settings))
    found = figures(tmp_path)
    assert found["image_dbc"] == pytest.approx(-41.0, abs=0.05)
    assert found[f"{high}_image_dbc"] == pytest.approx(-47.0, abs=0.05)
    assert found["gate_mvppd"] == pytest.approx(120.0, rel=1e-3)
    assert found["tank_mvppd"] == pytest.approx(200.0, rel=1e-3)
    assert found["h3_dbc"] == pytest.approx(-28.0, abs=0.05)
    assert found["pair_h3_dbc"] == pytest.approx(-24.0, abs=0.05)
    assert found["steering"] == pytest.approx(1.5e-3 * (1 + db(-24.0)) / 2.5e-3, rel=2e-3)
    assert found["balance_db"] == pytest.approx(20 * math.log10(0.15 / 0.10), abs=0.01)


# ----------------------------------------------------------------------------
# Ripple and gate followers
# ----------------------------------------------------------------------------

def test_ripple_sidebands_ctl_and_followers(tmp_path):
    write_run(tmp_path, core_table({}))
    found = figures(tmp_path)
    for channel in ("ch1", "ch3"):
        assert found[f"{channel}_ripple_upper_dbc"] == pytest.approx(-60.0, abs=0.05)
        assert found[f"{channel}_ripple_lower_dbc"] == pytest.approx(-66.0, abs=0.05)
        assert found[f"{channel}_ripple_dbc"] == pytest.approx(-60.0, abs=0.05)
        assert found[f"{channel}_gate_ripple_dbc"] == pytest.approx(-50.0, abs=0.05)
        assert found[f"{channel}_ctl_ripple_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["ripple_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["ctl_ripple_mv"] == pytest.approx(2.0, rel=1e-3)
    for name, swing in zip(FOLLOWERS, (0.5, 0.7, 0.9, 0.6)):
        assert found[f"{name}_least_share"] == pytest.approx(1.0 - swing, abs=2e-3)
    assert found["follower_least_share"] == pytest.approx(0.1, abs=2e-3)


def test_ripple_tone_off_the_sidebands_counts(tmp_path):
    # a tone three ripple bins above the carrier is worse than either sideband
    write_run(tmp_path, core_table({"ch3": {"far_db": -41.0}}))
    found = figures(tmp_path)
    assert found["ch3_ripple_dbc"] == pytest.approx(-41.0, abs=0.05)
    assert found["ch3_ripple_upper_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["ch1_ripple_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["ripple_dbc"] == pytest.approx(-41.0, abs=0.05)


@pytest.mark.parametrize("low, high", [("ch1", "ch3"), ("ch3", "ch1")])
def test_ripple_and_follower_worst_in_both_orders(tmp_path, low, high):
    settings = {
        low: {"upper_db": (-48.0, -58.0), "lower_db": (-64.0, -53.0), "ctl_ripple": 4.0e-3,
              "gate_ripple_db": -42.0, "swings": (0.5, 0.95, 0.9, 0.6)},
        high: {"upper_db": (-62.0, -61.0), "lower_db": (-70.0, -69.0), "ctl_ripple": 1.0e-3,
               "gate_ripple_db": -55.0, "swings": (0.8, 0.7, 0.4, 0.6)},
    }
    write_run(tmp_path, core_table(settings))
    found = figures(tmp_path)
    assert found[f"{low}_ripple_upper_dbc"] == pytest.approx(-48.0, abs=0.05)
    assert found[f"{low}_ripple_lower_dbc"] == pytest.approx(-53.0, abs=0.05)
    assert found[f"{high}_ripple_upper_dbc"] == pytest.approx(-61.0, abs=0.05)
    assert found["ripple_dbc"] == pytest.approx(-48.0, abs=0.05)
    assert found["gate_ripple_dbc"] == pytest.approx(-42.0, abs=0.05)
    assert found["ctl_ripple_mv"] == pytest.approx(4.0, rel=1e-3)
    assert found["follow_ip_least_share"] == pytest.approx(0.2, abs=2e-3)
    assert found["follow_in_least_share"] == pytest.approx(0.05, abs=2e-3)
    assert found["follow_qp_least_share"] == pytest.approx(0.1, abs=2e-3)
    assert found["follower_least_share"] == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("slope", [4.0e-3, -4.0e-3])
def test_ctl_drift_stays_out_of_its_ripple(tmp_path, slope):
    # 4 mV of drift over one window would read about 1.3 mV at 249.6 MHz
    table = core_table({})
    table["ctl"] = table["ctl"] + slope * table["time"] / T_REP
    write_run(tmp_path, table)
    found = figures(tmp_path)
    assert found["ctl_ripple_mv"] == pytest.approx(2.0, rel=5e-3)


def test_follower_without_current_fails(tmp_path):
    table = core_table({})
    table["follow_qn"] = -table["follow_qn"]
    write_run(tmp_path, table)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "follow_qn" in result.stderr


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["gate_q", "pair_diff", "pair_sum", "ctl", "follow_in"])
def test_missing_column_fails(tmp_path, name):
    table = core_table({})
    del table[name]
    write_run(tmp_path, table)
    result = post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert " = " not in result.stdout


def test_dead_tail_fails(tmp_path):
    table = core_table({})
    table["pair_sum"] = np.zeros_like(table["time"])
    write_run(tmp_path, table)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "tail" in result.stderr


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, core_table({}))
    with open(tmp_path / "core.txt", "a") as handle:
        handle.write("4.1e-8 0.1 nan 0.2\n")
    assert post(tmp_path).returncode != 0


# ----------------------------------------------------------------------------
# Safe-operating-area warnings
# ----------------------------------------------------------------------------

def warning(instance, time):
    return (f"Instance: q.{instance}.qnpn13g2 Model: {instance}:npn13g2_nx_vbic "
            f"Time: {time:.4e} |Vce|=1.71 has exceeded Vce_max=1.6\n")


def test_soa_warnings_counted_by_device(tmp_path):
    write_run(tmp_path, core_table({}))
    found = figures(tmp_path)
    assert found["soa_warnings"] == 0
    assert found["soa_powerup_warnings"] == 0
    assert not [name for name in found if name.startswith("soa_x")]

    # two in power-up, three in operation (ch1 starts the first window)
    early, late = 0.5 * STARTS["ch1"], STARTS["ch1"] + 1e-10
    log = (2 * warning("xcore.xqr", early) + 2 * warning("xcore.xfi.xqlp", late)
           + warning("xcore.xqd3", late) + "Total analysis time (seconds) = 1.5\n")
    (tmp_path / "run.log").write_text(log)
    found = figures(tmp_path)
    assert found["soa_powerup_warnings"] == 2
    assert found["soa_warnings"] == 3
    assert found["soa_xcore_xfi_xqlp"] == 2
    assert found["soa_xcore_xqd3"] == 1
    assert "soa_xcore_xqr" not in found


@pytest.mark.parametrize("deck, log", [
    ("core bench\n.option method=gear reltol=1e-4 klu\n.end\n", None),
    (None, warning("xcore.xqr", 3e-8).replace("Time: 3.0000e-08 ", "")),
    (None, ""),
], ids=["no option", "no time", "no log"])
def test_soa_bad_input_fails(tmp_path, deck, log):
    write_run(tmp_path, core_table({}))
    spoil_run(tmp_path, deck, log)
    result = post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_window_outside_record_fails(tmp_path):
    write_run(tmp_path, core_table({}), windows={"ch1": STARTS["ch1"], "ch3": 5.5 * T_REP})
    assert post(tmp_path).returncode != 0

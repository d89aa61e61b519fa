# ----------------------------------------------------------------------------
# test_ripple.py   Known-answer tests of the ripple attribution figures
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from lomeas import CARRIER, F16, F_REP, T_REP  # noqa: E402
from test_lomeas import db, post_fails, run_post, time_axis, tone, write_run  # noqa: E402

START = 1.25 * T_REP
STOP = 2.4 * T_REP
T16 = 1.0 / F16

# 249.6 MHz tone of each column, peak volts; every one differs so that a
# column read in place of another shows
STAGE_TONES = {
    "divider_i_cm": 0.0127,
    "divider_q_dm": 0.0031,
    "divider_q_cm": 0.0093,
    "limiter_emitter": 0.0111,
    "limiter_dm": 0.0044,
    "limiter_cm": 0.0062,
    "gate_dm": 0.0057,
    "gate_cm": 0.0019,
    "ctl": 0.0052,
    "tail": 0.0008,
    "bias_line": 0.00024,
}
FUNDAMENTALS = {"divider_i_dm": 0.45, "divider_q_dm": 0.40, "limiter_dm": 1.10, "gate_dm": 0.52}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def edges_wave(time, rising, falling):
    """Unit wave whose rising and falling zero crossings sit at the given times."""
    marks = np.sort(np.concatenate((rising, falling)))
    phase = np.interp(time, marks, np.arange(len(marks)) * math.pi)
    if not np.isclose(marks[0], rising[0]):
        phase += math.pi
    return np.sin(phase)


def alternating(count, first, delta):
    """Crossing times whose periods alternate between T16 + delta and T16 - delta."""
    return first + np.arange(count) * T16 + np.where(np.arange(count) % 2 == 1, delta, 0.0)


def ripple_record(upper_db=-40.0, lower_db=-55.0, divider_tone=0.0021, rising_delta=0.0, falling_delta=0.0,
                  first_edge=None, drop=()):
    time = time_axis(STOP)
    carrier = CARRIER["ch1"]
    table = {"time": time}
    table["lo_i"] = (tone(time, carrier, 0.25) + tone(time, carrier + F_REP, 0.25 * db(upper_db))
                     + tone(time, carrier - F_REP, 0.25 * db(lower_db)))
    table["lo_q"] = tone(time, carrier, 0.25, -90.0)

    # divider I16: a tone on a sine, or a wave with set edges
    if first_edge is None:
        table["divider_i_dm"] = (tone(time, F16, FUNDAMENTALS["divider_i_dm"])
                                 + tone(time, F_REP, divider_tone, 30.0))
    else:
        count = int((STOP - first_edge) / T16) + 4
        rising = alternating(count, first_edge - 2 * T16, rising_delta)
        falling = alternating(count, first_edge - 1.5 * T16, falling_delta)
        table["divider_i_dm"] = FUNDAMENTALS["divider_i_dm"] * edges_wave(time, rising, falling)

    for name, level in STAGE_TONES.items():
        fundamental = FUNDAMENTALS.get(name, 0.05)
        table[name] = 1.2 + tone(time, F16, fundamental, 10.0) + tone(time, F_REP, level, -70.0)
    for name in drop:
        del table[name]
    return table


def write_record(folder, table, start=START):
    write_run(folder, "ripple.txt", table, [("ch1", start)])


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("upper_db, lower_db", [(-37.0, -47.0), (-47.0, -37.0)])
def test_ripple_sides_in_both_orders(tmp_path, upper_db, lower_db):
    write_record(tmp_path, ripple_record(upper_db, lower_db))
    figures = run_post("ripple", tmp_path)
    assert figures["ch1_ripple_upper_dbc"] == pytest.approx(upper_db, abs=0.05)
    assert figures["ch1_ripple_lower_dbc"] == pytest.approx(lower_db, abs=0.05)
    assert figures["ripple_dbc"] == pytest.approx(-37.0, abs=0.05)


# ----------------------------------------------------------------------------
# Stages of the f0/16 path
# ----------------------------------------------------------------------------

def test_stage_tones_read_their_own_columns(tmp_path):
    write_record(tmp_path, ripple_record(divider_tone=0.0021))
    figures = run_post("ripple", tmp_path)
    assert figures["ch1_divider_i_dm_ripple_mv"] == pytest.approx(2.1, rel=1e-3)
    assert figures["ch1_divider_i_dm_ripple_db"] == pytest.approx(20 * math.log10(0.0021 / 0.45), abs=0.01)
    for name, level in STAGE_TONES.items():
        assert figures[f"ch1_{name}_ripple_mv"] == pytest.approx(1000 * level, rel=1e-3), name
    for stage in ("divider_q", "limiter", "gate"):
        expected = 20 * math.log10(STAGE_TONES[f"{stage}_dm"] / FUNDAMENTALS[f"{stage}_dm"])
        assert figures[f"ch1_{stage}_dm_ripple_db"] == pytest.approx(expected, abs=0.01), stage


@pytest.mark.parametrize("name", ["divider_q_cm", "limiter_emitter", "gate_dm", "ctl", "tail", "bias_line"])
def test_missing_stage_column_fails(tmp_path, name):
    write_record(tmp_path, ripple_record(drop=(name,)))
    assert post_fails("ripple", tmp_path)


def test_ripple_without_table_fails(tmp_path):
    write_record(tmp_path, ripple_record())
    os.remove(tmp_path / "ripple.txt")
    assert post_fails("ripple", tmp_path)


def test_window_past_the_record_fails(tmp_path):
    write_record(tmp_path, ripple_record(), start=STOP - 0.5 * T_REP)
    assert post_fails("ripple", tmp_path)


# ----------------------------------------------------------------------------
# Alternate f0/16 periods of the divider
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delta", [0.7e-12, -0.7e-12, 3.0e-12])
def test_alternate_period_size_and_sign(tmp_path, delta):
    table = ripple_record(first_edge=START - T_REP + 0.1 * T_REP, rising_delta=delta, falling_delta=delta)
    write_record(tmp_path, table)
    figures = run_post("ripple", tmp_path)
    assert figures["ch1_divider_i_alternate_ps"] == pytest.approx(2e12 * delta, abs=0.02)


def test_alternate_period_counts_from_the_ripple_phase(tmp_path):
    # The longer periods now begin in the second half of each ripple
    # period, so the sign turns over.
    table = ripple_record(first_edge=START - T_REP + 0.6 * T_REP, rising_delta=1.0e-12, falling_delta=1.0e-12)
    write_record(tmp_path, table)
    figures = run_post("ripple", tmp_path)
    assert figures["ch1_divider_i_alternate_ps"] == pytest.approx(-2.0, abs=0.02)


@pytest.mark.parametrize("rising_delta, falling_delta, expected_ps", [
    (1.5e-12, 0.0, 3.0),
    (0.0, 1.5e-12, 0.0),
], ids=["rising edges move", "falling edges move"])
def test_alternate_period_reads_rising_edges(tmp_path, rising_delta, falling_delta, expected_ps):
    table = ripple_record(first_edge=START - T_REP + 0.1 * T_REP, rising_delta=rising_delta,
                          falling_delta=falling_delta)
    write_record(tmp_path, table)
    figures = run_post("ripple", tmp_path)
    assert figures["ch1_divider_i_alternate_ps"] == pytest.approx(expected_ps, abs=0.02)


def test_alternate_period_needs_two_periods(tmp_path):
    table = ripple_record()
    flat = table["time"] < START + 0.95 * T_REP
    table["divider_i_dm"] = np.where(flat, -0.3, table["divider_i_dm"])
    write_record(tmp_path, table)
    assert post_fails("ripple", tmp_path)

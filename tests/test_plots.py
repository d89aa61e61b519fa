# ----------------------------------------------------------------------------
# test_plots.py   Trim summary reader and spectrum levels of the plots
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import lomeas  # noqa: E402
import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SUMMARY = os.path.join(CASES, "trim_summary.txt")


def rewrite(tmp_path, change):
    """Copy of the summary case with its lines passed through change."""
    with open(SUMMARY) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "summary.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


# ----------------------------------------------------------------------------
# Trim summary
# ----------------------------------------------------------------------------

def test_summary_known_answer():
    sweep, chosen = plots.read_trim_summary(SUMMARY)
    assert chosen == {"typical": 4, "fast_cold": 6}
    assert sweep["fast_cold"][5]["ch3_i_mvppd"] == 500.0
    assert sweep["fast_cold"][5]["ch1_i_mvppd"] == 410.0
    assert sweep["typical"][3]["balance_db"] == pytest.approx(0.915)


def test_summary_rows_in_reverse_order(tmp_path):
    def reverse(lines):
        rows = [line for line in lines[1:] if not line.startswith("best")]
        best = [line for line in lines[1:] if line.startswith("best")]
        return [lines[0]] + rows[::-1] + best
    _, chosen = plots.read_trim_summary(rewrite(tmp_path, reverse))
    assert chosen == {"typical": 4, "fast_cold": 6}


def test_summary_smallest_balance_moved(tmp_path):
    # code 7 of fast_cold made the smallest; its best line must follow
    def move(lines):
        lines = [line.replace("fast_cold 7 450.0 420.0 450.0 420.0 0.599",
                              "fast_cold 7 450.0 420.0 450.0 420.0 0.100") for line in lines]
        return [line.replace("best fast_cold code 6 balance_db 0.395",
                             "best fast_cold code 7 balance_db 0.100") for line in lines]
    _, chosen = plots.read_trim_summary(rewrite(tmp_path, move))
    assert chosen["fast_cold"] == 7


@pytest.mark.parametrize("change", [
    lambda lines: [line.replace("typical 5 400.0", "typical 5 4O0.0") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("fast_cold 3 ")],
    lambda lines: lines + ["typical 2 340.0 480.0 340.0 480.0 2.995"],
    lambda lines: [line.replace("best typical code 4", "best typical code 3") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("best typical")],
    lambda lines: [line.replace("typical 6 420.0 330.0 420.0 330.0 2.095", "typical 6 420.0 330.0 2.095")
                   for line in lines],
    lambda lines: lines[1:],
    lambda lines: lines[:1],
    lambda lines: [line.replace("typical 1 ", "typical 9 ") for line in lines],
], ids=["garbled number", "missing code", "code twice", "wrong best", "no best line",
        "short row", "no header", "header only", "code out of range"])
def test_summary_refused(tmp_path, change):
    with pytest.raises(lomeas.MeasureError):
        plots.read_trim_summary(rewrite(tmp_path, change))


def test_summary_missing_file(tmp_path):
    with pytest.raises(lomeas.MeasureError):
        plots.read_trim_summary(str(tmp_path / "absent.txt"))


# ----------------------------------------------------------------------------
# Spectrum levels
# ----------------------------------------------------------------------------

def test_spectrum_levels_place_a_spur_below_the_carrier():
    # channel 3 with a -30 dBc tone 4 x 499.2 MHz under the carrier
    carrier = lomeas.CARRIER["ch3"]
    spur = carrier - 4 * lomeas.F16
    time = np.linspace(0.0, 2 * lomeas.T_REP, 20001)
    value = 0.2 * np.cos(2 * math.pi * carrier * time) + 0.2 * 10 ** (-30 / 20) * np.cos(
        2 * math.pi * spur * time + 0.4)
    frequencies, levels = plots.spectrum_levels(time, value, "ch3", 0.5 * lomeas.T_REP)
    level = dict(zip(np.round(frequencies / 1e6, 1), levels))
    assert level[4492.8] == pytest.approx(0.0, abs=0.01)
    assert level[2496.0] == pytest.approx(-30.0, abs=0.1)
    assert level[6489.6] < -80.0
    assert frequencies[-1] == pytest.approx(2 * lomeas.F0)


def test_tone_classes_keep_the_image_out_of_the_spurs():
    classes = plots.tone_classes("ch1")
    assert classes["image"] == [pytest.approx(4492.8e6)]
    assert all(abs(f - 4492.8e6) > 1.0 for f in classes["spurs"])
    assert plots.tone_classes("ch2")["image"] == []


@pytest.mark.parametrize("levels", [(-30.0, -40.0), (-40.0, -30.0)])
def test_worst_tones_pick_the_higher_spur_in_either_order(levels):
    carrier = lomeas.CARRIER["ch1"]
    low, high = carrier - lomeas.F16, carrier + 3 * lomeas.F16
    time = np.linspace(0.0, 2 * lomeas.T_REP, 20001)
    value = 0.2 * np.cos(2 * math.pi * carrier * time)
    for frequency, level in zip((low, high), levels):
        value += 0.2 * 10 ** (level / 20) * np.cos(2 * math.pi * frequency * time)
    frequencies, found = plots.spectrum_levels(time, value, "ch1", 0.5 * lomeas.T_REP)
    worst = plots.worst_tones(frequencies, found, plots.tone_classes("ch1"))
    expected = low if levels[0] > levels[1] else high
    assert worst["spurs"][0] == pytest.approx(expected)
    assert worst["spurs"][1] == pytest.approx(-30.0, abs=0.1)
    assert "carrier" not in worst

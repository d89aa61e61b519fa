# ----------------------------------------------------------------------------
# test_logic.py   Tests of the logic bench and reset test runner
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = "rtl/chan_retimer.sv"


def project_copy(folder, rtl=None):
    for name in ("rtl", "logic", "model", "scripts"):
        shutil.copytree(ROOT / name, folder / name)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    if rtl is not None:
        shutil.copy(CASES / rtl, folder / RTL)
    return folder


def run(folder, mode, work=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if work is not None:
        environment["SIGNOFF_DIR"] = str(work)
    return subprocess.run(["bash", "logic/run.sh", mode], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return {name: int(value) for name, value in found.items()}


# good RTL

def test_bench_passes_on_the_design(tmp_path):
    result = run(ROOT, "bench", tmp_path / "work")
    values = figures(result)
    assert values["failures"] == 0
    assert values["checks"] > 200
    assert (tmp_path / "work" / "bench.log").is_file()


def test_reset_leaves_no_unknown_output(tmp_path):
    values = figures(run(project_copy(tmp_path), "reset"))
    assert values == {"samples": 40, "unknown_outputs": 0}
    assert (tmp_path / "build" / "logic" / "reset.log").is_file()


# known answers

def test_bench_counts_a_decode_slip(tmp_path):
    # 30 edges hold select 10, three windows in two repeats measure channel 1,
    # and two edges move only sideband where both controls must move
    values = figures(run(project_copy(tmp_path, "retimer_code10_slip.sv"), "bench"))
    assert values["failures"] == 38


def test_reset_counts_a_flop_without_reset(tmp_path):
    # direct is unknown in 7 samples of the first reset and 6 of the second,
    # in both views
    values = figures(run(project_copy(tmp_path, "retimer_no_reset.sv"), "reset"))
    assert values == {"samples": 40, "unknown_outputs": 26}


# missing or garbled input

@pytest.mark.parametrize("mode", ["bench", "reset"])
def test_missing_rtl_fails(tmp_path, mode):
    folder = project_copy(tmp_path)
    (folder / RTL).unlink()
    result = run(folder, mode)
    assert result.returncode != 0
    assert "failures = " not in result.stdout and "unknown_outputs = " not in result.stdout


@pytest.mark.parametrize("mode", ["bench", "reset"])
def test_truncated_rtl_fails(tmp_path, mode):
    folder = project_copy(tmp_path)
    text = (folder / RTL).read_text()
    (folder / RTL).write_text(text[: text.index("always_ff")])
    result = run(folder, mode)
    assert result.returncode != 0
    assert "failures = " not in result.stdout and "unknown_outputs = " not in result.stdout


def test_run_stopped_before_its_figures_fails(tmp_path):
    result = run(project_copy(tmp_path, "retimer_early_finish.sv"), "bench")
    assert result.returncode != 0
    assert "expected one line 'checks = N'" in result.stderr


def test_missing_model_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "model" / "orphase_model.sv").unlink()
    assert run(folder, "bench").returncode != 0


def test_unknown_mode_fails(tmp_path):
    assert run(ROOT, "spectrum", tmp_path).returncode != 0

# ----------------------------------------------------------------------------
# test_merge_fingers.py   Tests of the own extraction's finger merge
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def merged(name):
    lines = (CASES / name).read_text().splitlines(keepends=True)
    text, fingers, devices = merge_fingers.merge(lines)
    return text, fingers, devices


def device(text, name):
    for line in text:
        words = line.split()
        if words and words[0] == name:
            return words[1:6], dict(word.split("=", 1) for word in words[6:])
    raise AssertionError(f"{name} missing")


def value(text):
    return merge_fingers.number(text, "test")


# known answers

def test_flipped_finger_areas_land_on_their_nets():
    text, fingers, devices = merged("fingers_flipped.spice")
    assert (fingers, devices) == (4, 3)
    nets, params = device(text, "X0")
    assert nets == ["d", "g", "s", "gnd", "sg13_lv_nmos"]
    assert params["m"] == "2"
    # X1's source area of 9p lies on net d, the group's drain
    assert value(params["ad"]) == pytest.approx(5e-12)
    assert value(params["as"]) == pytest.approx(4e-12)
    assert value(params["pd"]) == pytest.approx(12e-6)
    assert value(params["ps"]) == pytest.approx(10e-6)
    assert value(params["w"]) == pytest.approx(4e-6)


def test_other_width_or_gate_stays_apart():
    text, _, _ = merged("fingers_flipped.spice")
    assert device(text, "X2")[1]["m"] == "1"
    nets, params = device(text, "X3")
    assert nets[1] == "s" and params["m"] == "1"
    assert not any(line.split()[:1] == ["X1"] for line in text)


def test_other_lines_pass_unchanged():
    text, _, _ = merged("fingers_flipped.spice")
    for line in ("X4 d gnd cap_cmim l=6.1u w=6.1u", "C0 d gnd 1.5e-15", "R0 d s 12",
                 ".subckt pair d g s gnd", ".ends pair"):
        assert line in text


def test_existing_multiplier_weights_the_areas():
    text, fingers, devices = merged("fingers_multiplied.spice")
    assert (fingers, devices) == (3, 1)
    _, params = device(text, "X0")
    assert params["m"] == "3"
    assert value(params["ad"]) == pytest.approx(4e-12)
    assert value(params["pd"]) == pytest.approx(6e-6)


# bad input

@pytest.mark.parametrize("name", ["fingers_garbled.spice", "fingers_open.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(merge_fingers.NetlistError):
        merged(name)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()

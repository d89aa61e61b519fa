# ----------------------------------------------------------------------------
# test_mos_soa.py   Known-answer tests of the MOS limit count
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import post  # noqa: E402
from lomeas import MeasureError  # noqa: E402

POST = os.path.join(ROOT, "measure", "post.py")


def warning(device, limit, volts, kind="lv_nmos"):
    name = limit.capitalize()
    return f"OSDI(debug) n.{device}.nsg13_{kind}: PSP103VA: {name}={volts} has exceeded {name}_max=1.6"


START = [warning("xmsoa_start", "vgs", 1.62), warning("xmsoa_start", "vgs", 1.8)]
END = [warning("xmsoa_end", "vgb", 1.8)]


def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: mos limits", "Initial Transient Solution"] + lines
                              + ["Total analysis time (seconds) = 12.5"]) + "\n")
    return str(path)


def known_log():
    """Excesses in both phases, worst values first and last, and hv junctions on both sides of 3 V."""
    powerup = [
        warning("xdut.xconv.xmn1", "vdb", 2.4, "hv_nmos"),
        warning("xdut.xcore.x12", "vgb", 1.9),
        warning("xdut.xcore.x12", "vgb", 1.7),
        "OSDI(debug) n.xdut.xcore.x567.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
    ]
    operation = [
        warning("xdut.xcore.x12", "vgb", 2.1),
        warning("xdut.xcore.x13", "vds", 1.7),
        warning("xdut.xcore.x13", "vds", -1.95),
        warning("xdut.xconv.xmp1", "vdb", -2.5, "hv_pmos"),
        warning("xdut.xconv.xmp1", "vdb", -3.1, "hv_pmos"),
        warning("xdut.xconv.xmp1", "vgs", 3.05, "hv_pmos"),
    ]
    return powerup + START + operation + END + [warning("xdut.xcore.x14", "vsb", 1.65)]


def test_known_excesses(tmp_path):
    write_log(tmp_path, known_log())
    figures = post.mos_soa(str(tmp_path))
    assert figures["powerup_excesses"] == 1
    assert figures["powerup_hv_junction"] == 1
    assert figures["powerup_excess_xdut_xcore_x12_vgb"] == pytest.approx(1.9)
    assert figures["powerup_hv_junction_xdut_xconv_xmn1_vdb"] == pytest.approx(2.4)

    # x12 vgb, x13 vds, xmp1 vdb over 3 V, xmp1 vgs, and x14 after the end mark
    assert figures["operation_excesses"] == 5
    assert figures["operation_excess_xdut_xcore_x12_vgb"] == pytest.approx(2.1)
    assert figures["operation_excess_xdut_xcore_x13_vds"] == pytest.approx(1.95)
    assert figures["operation_excess_xdut_xconv_xmp1_vdb"] == pytest.approx(3.1)
    assert figures["operation_hv_junction_xdut_xconv_xmp1_vdb"] == pytest.approx(2.5)
    assert figures["operation_excess_xdut_xconv_xmp1_vgs"] == pytest.approx(3.05)
    assert figures["operation_hv_junction"] == 1
    assert not any("xmsoa" in name for name in figures)


def test_worst_in_either_order(tmp_path):
    lines = START + [warning("xdut.xa", "vgs", 1.7), warning("xdut.xa", "vgs", 1.9),
                     warning("xdut.xb", "vgs", 1.9), warning("xdut.xb", "vgs", 1.7)] + END
    write_log(tmp_path, lines)
    figures = post.mos_soa(str(tmp_path))
    assert figures["operation_excess_xdut_xa_vgs"] == pytest.approx(1.9)
    assert figures["operation_excess_xdut_xb_vgs"] == pytest.approx(1.9)
    assert figures["operation_excesses"] == 2


def test_clean_log(tmp_path):
    write_log(tmp_path, START + END)
    figures = post.mos_soa(str(tmp_path))
    assert figures == {"powerup_excesses": 0, "powerup_hv_junction": 0,
                       "operation_excesses": 0, "operation_hv_junction": 0}


@pytest.mark.parametrize("lines", [
    [],
    START,
    END + START,
    START + ["OSDI(debug) n.xdut.xcore.x12.nsg13_lv_nmos: PSP103VA: Vgb=1.9 has exce"] + END,
    START + ["OSDI(debug) n.xdut.xcore.x12.nsg13_lv_nmos: PSP103VA: Vgb=1.9 has exceeded Vds_max=1.6"] + END,
    START + ["OSDI(debug) n.xdut.xcore.x12.nsg13_lv_nmos: PSP103VA: Vgb=abc has exceeded Vgb_max=1.6"] + END,
    START + ["OSDI(debug) xdut.xcore.x12: PSP103VA: Vgb=1.9 has exceeded Vgb_max=1.6"] + END,
])
def test_unusable_log_fails(tmp_path, lines):
    write_log(tmp_path, lines)
    with pytest.raises(MeasureError):
        post.mos_soa(str(tmp_path))


def test_missing_log_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, POST, "mos_soa", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "operation_excesses" not in result.stdout


def test_script_prints_figures(tmp_path):
    write_log(tmp_path, known_log())
    result = subprocess.run([sys.executable, POST, "mos_soa", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "operation_excesses = 5" in result.stdout
    assert "powerup_excesses = 1" in result.stdout
    assert "cpu_s = 12.5" in result.stdout

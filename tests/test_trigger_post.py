# Trigger bench figures

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import trigger_post  # noqa: E402
from trigger_post import BenchError  # noqa: E402

# rsh_rppd of cornerRES.lib and the rppd subcircuit's terms, resistors_mod.lib
SHEET = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
BAR_UM = 31.97
WIDTH_UM = 0.5


def bars_by_hand(sheet, temp_c):
    rise = temp_c - 27.0
    body = sheet * BAR_UM / (WIDTH_UM + 2 * 0.006) * (1 + 170e-6 * rise + 0.4e-6 * rise ** 2)
    return 10 * (body + 2 * 35e-6 / (WIDTH_UM * 1e-6)) / 1e3


def test_pdk_root_is_set():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the installed kits"


@pytest.mark.parametrize("res, section", [("", "res_typ"), ("None", "res_typ"), ("typ", "res_typ"),
                                          ("bcs", "res_bcs"), ("WCS", "res_wcs")])
def test_corner_sections(res, section):
    print(f"res '{res}' reads {section}")
    assert trigger_post.rppd_section(res) == section


def test_unknown_setting_fails():
    with pytest.raises(BenchError, match="unknown res setting"):
        trigger_post.rppd_section("slow")


@pytest.mark.parametrize("res, temp_c", [("", 27.0), ("", 25.0), ("wcs", 125.0), ("bcs", -40.0)])
def test_hand_value_of_the_ten_bars(res, temp_c):
    hand = trigger_post.rppd_hand_kohm(res, temp_c)
    wanted = bars_by_hand(SHEET[trigger_post.rppd_section(res)], temp_c)
    print(f"res '{res}' at {temp_c:g} C: {hand:.4f} kOhm")
    assert hand == pytest.approx(wanted, rel=1e-9)


def test_missing_corner_file(tmp_path):
    with pytest.raises(BenchError, match="cornerRES.lib"):
        trigger_post.rppd_hand_kohm("", 27.0, tmp_path)


def test_ratio_of_good_figures():
    lines = trigger_post.rppd_results({"rppd_res_kohm": "163.7"}, 163.7)
    assert "rppd_res_ratio = 1" in lines


@pytest.mark.parametrize("value", ["-163.7", "0", "nan", "failed"])
def test_bad_resistance_fails(value):
    with pytest.raises(BenchError):
        trigger_post.rppd_results({"rppd_res_kohm": value}, 163.7)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="printed no rppd_res_kohm"):
        trigger_post.rppd_results({}, 163.7)


def test_script_reads_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("rppd_current        =  6.1089e-06\nrppd_res_kohm       =  163.696\n"
                                      "cmim_cap_ff         =  2.01278e+03\n")
    netlist = ROOT / "tests" / "cases" / "cmim" / "cells.spice"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25", SIGNOFF_RES="",
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CAP="typ")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "trigger_post.py")], env=environment,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 0, done.stderr
    assert "rppd_res_ratio = " in done.stdout
    assert "cmim_cap_ratio = " in done.stdout

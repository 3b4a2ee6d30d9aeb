# Channel-length review runner

import importlib.util
import sys
from pathlib import Path

import pytest

from study_copy import assert_refused

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("change_l018_run", ROOT / "study" / "change_l018" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)
import ngspice_common  # noqa: E402


def zap_log(**changes):
    values = {name: 1.0 for name in run.FIGURES["hbm_ps"]}
    values["end_time"] = run.ZAP_TSTOP
    values.update(changes)
    return "\n".join(f"figure {name} {value}" for name, value in values.items())


def cap_log(pad_values, up_values=None):
    up_values = up_values or [1e-14] * len(pad_values)
    return "\n".join(f"point {0.11 * index:.2f} {pad} {up}"
                     for index, (pad, up) in enumerate(zip(pad_values, up_values)))


def test_a_finished_zap_passes():
    values, problems = run.read_log("hbm_ps", 0, zap_log(pad_peak=2.9))
    assert problems == []
    assert values["pad_peak"] == 2.9


def test_a_zap_stops_counting_as_finished_just_short_of_its_end():
    _, problems = run.read_log("hbm_ps", 0, zap_log(end_time=run.ZAP_TSTOP * 0.999))
    assert problems == []
    _, problems = run.read_log("hbm_ps", 0, zap_log(end_time=run.ZAP_TSTOP * 0.9989))
    assert any("stalled" in problem for problem in problems)


def test_a_missing_or_garbled_zap_figure_fails():
    text = "\n".join(line for line in zap_log().splitlines() if "pad_peak" not in line)
    _, problems = run.read_log("hbm_ps", 0, text)
    assert any("pad_peak" in problem for problem in problems)
    _, problems = run.read_log("hbm_ps", 0, zap_log(pad_peak="x1"))
    assert any("pad_peak" in problem for problem in problems)


def test_an_interrupted_run_fails():
    _, problems = run.read_log("hbm_ps", 0, zap_log() + "\nsimulation interrupted\n")
    assert problems


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_capacitance_is_taken_in_either_order(order):
    pads = [1.0e-13 + index * 1e-15 for index in range(run.CAP_POINTS)][::order]
    values, problems = run.read_log("cap", 0, cap_log(pads))
    assert problems == []
    assert values["pad_cap_max"] == max(pads)
    assert values["pad_cap_0v"] == pads[0]


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_a_sweep_that_does_not_start_at_0_v_fails(shift):
    print(f"capacitance sweep shifted by {shift} V")
    log = "\n".join(f"point {0.11 * index + shift:.2f} 1e-13 1e-14" for index in range(run.CAP_POINTS))
    values, problems = run.read_log("cap", 0, log)
    assert "pad_cap_0v" not in values
    assert any("rising sweep from 0 V" in problem for problem in problems)


def test_a_sweep_out_of_order_fails():
    print("capacitance sweep with two points swapped")
    biases = [0.11 * index for index in range(run.CAP_POINTS)]
    biases[3], biases[4] = biases[4], biases[3]
    log = "\n".join(f"point {bias:.2f} 1e-13 1e-14" for bias in biases)
    _, problems = run.read_log("cap", 0, log)
    assert any("rising sweep from 0 V" in problem for problem in problems)


def test_a_short_capacitance_sweep_fails():
    _, problems = run.read_log("cap", 0, cap_log([1e-13] * (run.CAP_POINTS - 1)))
    assert any("capacitance points" in problem for problem in problems)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_largest_pmos_capacitance_is_taken_in_either_order(order):
    pads = [1.0e-13] * run.CAP_POINTS
    ups = [2.0e-14 + index * 1e-15 for index in range(run.CAP_POINTS)][::order]
    values, problems = run.read_log("cap", 0, cap_log(pads, ups))
    assert problems == []
    assert values["up_cap_max"] == max(ups)
    assert values["up_cap_0v"] == ups[0]
    assert values["pad_cap_max"] == 1.0e-13


@pytest.mark.parametrize("kit, arguments, code, message", [
    (None, [], 1, "PDK_ROOT is not set"),
    ("/nonexistent/nokit", [], 1, "/nonexistent/nokit/ihp-sg13g2"),
    ("short", [], 1, "/cornerDIO.lib is missing"),
    ("installed", ["--length", "0.18u"], 2, "unrecognized arguments"),
    (None, ["--length", "0.18u"], 2, "unrecognized arguments"),
], ids=["unset", "no kit", "short kit", "unknown argument", "unknown argument and no kit"])
def test_the_runner_refuses_before_any_run(tmp_path, kit, arguments, code, message):
    if kit == "short":
        kit = [name for name in ngspice_common.KIT_FILES if not name.endswith("/cornerDIO.lib")]
    assert_refused(tmp_path, "change_l018", kit, arguments, code, message)

# Channel-length review runner

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("change_l018_run", ROOT / "study" / "change_l018" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def zap_log(**changes):
    values = {name: 1.0 for name in run.FIGURES["hbm_ps"]}
    values["end_time"] = run.ZAP_TSTOP
    values.update(changes)
    return "\n".join(f"figure {name} {value}" for name, value in values.items())


def cap_log(pad_values):
    return "\n".join(f"point {0.11 * index:.2f} {pad} 1e-14" for index, pad in enumerate(pad_values))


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


def test_a_short_capacitance_sweep_fails():
    _, problems = run.read_log("cap", 0, cap_log([1e-13] * (run.CAP_POINTS - 1)))
    assert any("capacitance points" in problem for problem in problems)

# Second review study runner

import sys
from pathlib import Path

import pytest

from study_copy import assert_refused, fake_kit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "review2"))
import ngspice_common  # noqa: E402
import run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "review2"


def hbm_log(**changes):
    values = {name: 1.0 for name in run.FIGURES["hbm_ps"]}
    values["end_time"] = run.TSTOP["hbm_ps"]
    values.update(changes)
    return "\n".join(f"figure {name} {value}" for name, value in values.items())


def test_a_clean_log_gives_every_figure():
    values, problems = run.read_log("hbm_ps", 0, hbm_log(pad_peak=2.7))
    print(problems)
    assert problems == []
    assert values["pad_peak"] == 2.7


def test_a_missing_figure_fails():
    text = "\n".join(line for line in hbm_log().splitlines() if not line.startswith("figure vdd_peak "))
    _, problems = run.read_log("hbm_ps", 0, text)
    assert any("vdd_peak" in problem for problem in problems)


def test_a_garbled_figure_fails():
    _, problems = run.read_log("hbm_ps", 0, hbm_log(trig_peak="nan"))
    assert any("trig_peak" in problem for problem in problems)


def test_an_aborted_run_fails_even_with_figures():
    _, problems = run.read_log("hbm_ps", 0, hbm_log() + "\nTimestep too small\n")
    assert problems
    _, problems = run.read_log("hbm_ps", 1, hbm_log())
    assert problems


def test_case1_turns_just_past_bvdss():
    assert run.case1_state([2.0, 2.0]) == "wrong"
    assert run.case1_state([2.001, 2.001]) == "held"


@pytest.mark.parametrize("peaks", [[2.5, 1.9], [1.9, 2.5]])
def test_case1_is_partly_held_in_either_order(peaks):
    assert run.case1_state(peaks) == "partly"


def test_case3_turns_just_past_the_share_of_one_microamp():
    limit = run.PAD_LIMIT_NA / run.UP_WIDTH_UM
    assert run.case3_state(limit) == "wrong"
    assert run.case3_state(limit * 1.001) == "held"


def test_case4_needs_both_the_share_and_the_limit():
    assert run.case4_state(85e-6, 102e-6) == "held"
    assert run.case4_state(73.2e-6, 87.8e-6) == "partly"
    assert run.case4_state(99e-6, 100.5e-6) == "partly"
    assert run.case4_state(90e-6, 95e-6) == "wrong"


def test_the_lef_reader_finds_rails_and_edges():
    width, height, pins, shapes = run.read_macro(CASES / "ring.lef", "sg13g2_IOPadAnalog")
    assert (width, height) == (80.0, 180.0)
    assert pins == ["iovdd", "vdd"]
    assert ("iovdd", "Metal3", 0.0, 66.0, 80.0, 91.5) in shapes
    assert ("OBS", "Metal1", 0.0, 0.0, 80.0, 180.0) in shapes


def test_the_lef_reader_refuses_a_missing_macro():
    assert run.read_macro(CASES / "ring.lef", "sg13g2_Filler200") is None


def test_a_zap_stopped_by_its_point_limit_fails():
    _, problems = run.read_log("hbm_ps", 0, hbm_log(end_time=run.TSTOP["hbm_ps"] * 0.999))
    assert problems == []
    _, problems = run.read_log("hbm_ps", 0, hbm_log(end_time=run.TSTOP["hbm_ps"] * 0.9989))
    assert any("stalled" in problem for problem in problems)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("dimension", ["corners", "temperatures"])
def test_the_worst_pmos_leak_is_taken_in_either_order(dimension, order):
    results = {("leak", corner): {"up_0v_25c": 1.2e-7, "up_0v_125c": 1.2e-7} for corner in run.CORNERS}
    if dimension == "corners":
        spots = [(corner, "up_0v_125c") for corner in run.CORNERS]
    else:
        spots = [("ss", "up_0v_25c"), ("ss", "up_0v_125c")]
    for index, (corner, figure) in enumerate(spots[::order]):
        results[("leak", corner)][figure] = 2.4e-7 * (index + 1)
    worst = run.worst_pmos_leak(results, list(run.CORNERS))
    assert worst == pytest.approx(2.4e-7 * len(spots) * 1e9 / run.UP_WIDTH_UM)


def test_the_ring_lef_is_one_of_the_kit_files_the_study_needs(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, ngspice_common.KIT_FILES)))
    assert ngspice_common.missing_kit_files() == []
    assert ngspice_common.missing_kit_files([run.RING_LEF]) == [
        f"kit file {tmp_path / ngspice_common.KIT / run.RING_LEF} is missing"]


@pytest.mark.parametrize("kit, arguments, code, message", [
    (None, [], 1, "PDK_ROOT is not set"),
    ("/nonexistent/nokit", [], 1, "/nonexistent/nokit/ihp-sg13g2"),
    ("short", [], 1, "/sg13g2_io.lef is missing"),
    ("installed", ["fixed"], 2, "unrecognized arguments"),
    (None, ["fixed"], 2, "unrecognized arguments"),
], ids=["unset", "no kit", "short kit", "unknown argument", "unknown argument and no kit"])
def test_the_runner_refuses_before_any_run(tmp_path, kit, arguments, code, message):
    if kit == "short":
        kit = [name for name in ngspice_common.KIT_FILES + [run.RING_LEF] if not name.endswith("/sg13g2_io.lef")]
    assert_refused(tmp_path, "review2", kit, arguments, code, message)

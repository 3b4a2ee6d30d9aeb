# Second sizing study runner

import importlib.util
import sys
from pathlib import Path

import pytest

from study_copy import assert_refused

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "sizing2"))
SPEC = importlib.util.spec_from_file_location("sizing2_run", ROOT / "study" / "sizing2" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)
import ngspice_common  # noqa: E402

CORNERS = list(run.CORNERS)
NAME = "keep_l4"


def zap_values(name=NAME, peak=2.0, **changes):
    values = {figure: 0.5 for figure in run.stress.stress_figures(run.devices(run.CANDIDATES[name]))}
    values.update({"protected_peak": peak, "end_time": run.first.ZAP_TSTOP,
                   "edge_time": 1.3e-9})
    values.update(changes)
    return values


def full_results(name=NAME, mset="psp", **overrides):
    """Results of every binding deck of one candidate at every corner, inside every bound."""
    results = {}
    for corner in CORNERS:
        for zap in run.ZAPS:
            results[run.key(zap, corner, name, mset)] = zap_values(name, 1.5 if zap == "hbm_vdd" else 2.5)
        results[run.key("leak", corner, name, mset)] = {
            f"{figure}_{temp}": value for temp in ("25c", "125c")
            for figure, value in (("pad_0v", 500e-9), ("pad_1v32", 500e-9), ("vdd_0v", 5e-6))}
        for ramp in run.RAMPS:
            results[run.key(ramp, corner, name, mset)] = {"clamps_peak": 50e-6}
        results[run.key("signal", corner, name, mset)] = {"local_peak": 1e-6}
        results[run.key("cap", corner, name, mset)] = {"cap_max": 150e-15}
        results[run.key("cap_kit", corner, "kit", "psp")] = {"cap_max": 280e-15}
    results.update(overrides)
    return results


def row(rows, name):
    return next(value for row_name, value, _, _ in rows if row_name == name)


# reading the logs

def log(deck="hbm_ps", mset="psp", name=NAME, **changes):
    values = zap_values(name) if deck in run.ZAPS else {}
    values.update({figure: 1.0 for figure in run.figures_of(deck) if figure not in values})
    values["end_time"] = run.first.TSTOP.get(deck, 1.0)
    if mset != "psp":
        values["guard_current"] = 0.28e-6
    values.update(changes)
    return "\n".join(f"figure {figure} {value}" for figure, value in values.items() if value is not None)


def found(name=NAME):
    return run.devices(run.CANDIDATES[name])


def test_a_finished_zap_in_either_set_passes():
    for mset in ("psp", "esd"):
        values, problems = run.read_log("hbm_ps", 0, log(mset=mset), found(), mset)
        assert problems == [], mset
        assert values["protected_peak"] == 2.0


def test_a_stalled_zap_fails_with_its_time():
    _, problems = run.read_log("hbm_ps", 0, log(end_time=1.5e-6), found(), "psp")
    assert any("stalled at 1500 ns" in problem for problem in problems)


def test_a_missing_or_garbled_figure_fails():
    text = log().replace("figure protected_peak 2.0", "figure protected_peak two")
    _, problems = run.read_log("hbm_ps", 0, text, found(), "psp")
    assert any("protected_peak missing or unparsable" in problem for problem in problems)
    _, problems = run.read_log("hbm_ps", 0, log(xpadp_local_gs=None), found(), "psp")
    assert any("xpadp_local_gs" in problem for problem in problems)


def test_the_second_set_fails_without_its_guard_or_past_it():
    _, problems = run.read_log("hbm_ps", 0, log(mset="esd", guard_current=None), found(), "esd")
    assert any("guard_current" in problem for problem in problems)
    _, problems = run.read_log("hbm_ps", 0, log(mset="esd", guard_current=1.01e-6), found(), "esd")
    assert any("PSP junctions are still in the card" in problem for problem in problems)
    _, problems = run.read_log("hbm_ps", 0, log(mset="esd", guard_current=0.99e-6), found(), "esd")
    assert problems == []


def test_the_hold_stage_adds_its_devices_to_the_stress_table():
    plain = {entry[0] for entry in found("drawn_rule")}
    held = {entry[0] for entry in found(NAME)}
    assert plain < held


# picking the worst

@pytest.mark.parametrize("order", [(2.6, 2.7), (2.7, 2.6)])
def test_the_worst_corner_is_taken_in_either_order(order):
    results = full_results()
    results[run.key("hbm_ps", "tt", NAME, "psp")]["protected_peak"] = order[0]
    results[run.key("hbm_ps", "ss_cold", NAME, "psp")]["protected_peak"] = order[1]
    assert run.worst(results, "hbm_ps", "protected_peak", NAME, "psp") == \
        (2.7, "tt" if order[0] > order[1] else "ss_cold")


def test_the_sets_are_picked_apart():
    results = full_results()
    results.update(full_results(mset="esd"))
    results[run.key("hbm_nd", "ss", NAME, "esd")]["protected_peak"] = 4.1
    assert row(run.binding(results, NAME, "psp"), "hbm_nd") == 2.5
    assert row(run.binding(results, NAME, "esd"), "hbm_nd") == 4.1


@pytest.mark.parametrize("order", [(3.9, 4.2), (4.2, 3.9)])
def test_the_diode_model_row_takes_the_worst_pad_zap_of_the_second_set_in_either_order(order):
    results = full_results()
    results.update(full_results(mset="esd"))
    results[run.key("hbm_ps", "ss", NAME, "esd")]["protected_peak"] = order[0]
    results[run.key("hbm_nd", "ss_cold", NAME, "esd")]["protected_peak"] = order[1]
    assert row(run.stretch(results, NAME, "psp"), "hbm_diode_model") == 4.2


@pytest.mark.parametrize("order", [(600e-9, 900e-9), (900e-9, 600e-9)])
def test_the_pad_leak_takes_the_worse_pad_state_in_either_order(order):
    results = full_results()
    results[run.key("leak", "ff_hot", NAME, "psp")]["pad_0v_125c"] = order[0]
    results[run.key("leak", "ff_hot", NAME, "psp")]["pad_1v32_125c"] = order[1]
    assert row(run.binding(results, NAME, "psp"), "leak_pad") == pytest.approx(900.0)


@pytest.mark.parametrize("order", [(1.8, 2.1), (2.1, 1.8)])
def test_the_off_ratio_names_its_zap_and_corner_in_either_order(order):
    results = full_results()
    results[run.key("hbm_ps", "ss_cold", NAME, "psp")]["xpadp_local_off_vds"] = order[0]
    results[run.key("hbm_nd", "ss", NAME, "psp")]["xpadp_local_off_vds"] = order[1]
    _, ratio = run.stress_rows(results, NAME, "psp")
    assert ratio[0] == pytest.approx(1.05)
    assert ratio[1:] == ("xpadp.local",) + (("hbm_nd", "ss") if order[1] > order[0] else ("hbm_ps", "ss_cold"))


def test_a_failed_run_leaves_its_row_without_a_figure():
    results = full_results()
    del results[run.key("leak", "ff", NAME, "psp")]
    del results[run.key("hbm_pd", "tt", NAME, "psp")]
    rows = run.binding(results, NAME, "psp")
    assert row(rows, "leak_pad") is None and row(rows, "hbm_pd") is None and row(rows, "hbm_oxide") is None
    assert not run.meets(rows)


def test_a_row_is_met_up_to_its_bound_only():
    results = full_results()
    results[run.key("hbm_ps", "ss", NAME, "psp")]["protected_peak"] = 2.85
    assert run.meets(run.binding(results, NAME, "psp"))
    results[run.key("hbm_ps", "ss", NAME, "psp")]["protected_peak"] = 2.8501
    assert not run.meets(run.binding(results, NAME, "psp"))


def test_the_row_table_lists_the_candidates_that_meet_every_row_of_its_set():
    other = "keep_drains2"
    results = {**full_results(NAME), **full_results(other), **full_results(NAME, "esd")}
    results[run.key("hbm_nd", "ss", other, "psp")]["protected_peak"] = 2.9
    assert run.row_table("", results, run.binding, "psp", [NAME, other]) == [NAME]
    assert run.row_table("", results, run.binding, "esd", [NAME]) == [NAME]


# the choice

def latch_results(name, release=900e-9, trig=0.01, supply=1e-6):
    return {run.key(deck, corner, name, "psp"): {"trig_end": trig, "supply_end": supply, "release_time": release,
                                                 "end_time": 20e-6}
            for deck in run.LATCH_SUPPLIES for corner in CORNERS}


def test_a_latched_hold_stage_is_refused_by_name():
    results = latch_results(NAME)
    assert run.hold_refusals(results, NAME) == []
    results[run.key("latch145", "ff_hot", NAME, "psp")]["trig_end"] = 0.9
    refusals = run.hold_refusals(results, NAME)
    assert len(refusals) == 1 and refusals[0].startswith("latch145 at ff_hot")
    del results[run.key("latch132", "tt", NAME, "psp")]
    assert any("latch132 at tt did not run" in reason for reason in run.hold_refusals(results, NAME))


@pytest.mark.parametrize("order", [(140e-15, 160e-15), (160e-15, 140e-15)])
def test_the_choice_takes_the_least_capacitance_in_either_order(order):
    other = "keep_drains2"
    results = {**full_results(NAME), **full_results(other), **latch_results(NAME)}
    for corner in CORNERS:
        results[run.key("cap", corner, NAME, "psp")]["cap_max"] = order[0]
        results[run.key("cap", corner, other, "psp")]["cap_max"] = order[1]
    assert run.choose(results, [NAME, other]) == (NAME if order[0] < order[1] else other)


def test_the_choice_passes_over_a_latched_or_failing_candidate():
    other = "keep_drains2"
    results = {**full_results(NAME), **full_results(other), **latch_results(NAME)}
    results[run.key("hbm_nd", "ss", other, "psp")]["protected_peak"] = 2.9
    assert run.choose(results, [NAME, other]) == NAME
    results[run.key("latch132", "ss", NAME, "psp")]["release_time"] = 1.0
    assert run.choose(results, [NAME, other]) is None


def test_the_budget_is_the_largest_scale_that_holds_every_pad_zap():
    results = full_results()
    for scale in run.BUDGET_SCALES[1:]:
        for corner in CORNERS:
            for zap in run.BUDGET_ZAPS:
                results[run.key(zap, corner, NAME, "psp", scale)] = {"protected_peak": 2.6 + 0.1 * scale}
    assert run.budget_scale(results, NAME) == (2.0, None)
    del results[run.key("hbm_ps", "tt", NAME, "psp", 2.0)]
    assert run.budget_scale(results, NAME) == (1.5, 2.0)


# the second set in the study's netlist

def run_column(tmp_path, mset, name="drawn_rule", corner="ss"):
    """(junction voltage, current into it) of the PMOS drain of the study's pad column at DC."""
    candidate = run.CANDIDATES[name]
    files = run.set_files(mset, tmp_path / "models", candidate, corner, False)
    files.update({"candidate.inc": run.candidate_deck(name, candidate, corner, None),
                  "macro.spice": run.STUDY / "macro.spice", "hold.inc": run.hold.hold_text(candidate["hold"])})
    files["candidate.inc"] += f".csparam r_up_drain={run.in_cell(candidate, run.CORNERS[corner], None)['r_up_drain']}\n"
    code, text = run.run_ngspice(tmp_path / "run", ROOT / "tests" / "cases" / "sizing2" / "junction_op.cir", files)
    values, problems = run.read_figures(text, code, ["junction_v", "drain_a"], ngspice_common.FAILURE_MARKS)
    assert problems == []
    return values["junction_v"], values["drain_a"]


def test_the_study_s_pmos_drain_junction_follows_the_kit_diode_by_hand(tmp_path):
    volts, current = run_column(tmp_path, "esd")
    model = run.model_sets.read_model("diodevdd_mod", run.model_sets.esd_path())
    area = run.geometry(run.CANDIDATES["drawn_rule"])["up"]["ad"]
    hand = run.model_sets.forward_current(model, area, run.CORNERS["ss"]["temp"], volts)
    print(f"PMOS drain junction at {volts:.4f} V: {current * 1e3:.4f} mA in the study, {hand * 1e3:.4f} mA by hand")
    assert current == pytest.approx(hand, rel=0.01)

    # the tolerance fails a doubled area, and a junction turned round would carry pA here
    assert run.model_sets.forward_current(model, 2 * area, 125, volts) != pytest.approx(current, rel=0.01)
    assert current > 1e-3


def test_the_first_set_keeps_the_psp_junction(tmp_path):
    volts, current = run_column(tmp_path, "psp")
    print(f"PSP drain junction at {volts:.4f} V: {current * 1e3:.4f} mA")
    model = run.model_sets.read_model("diodevdd_mod", run.model_sets.esd_path())
    hand = run.model_sets.forward_current(model, run.geometry(run.CANDIDATES["drawn_rule"])["up"]["ad"], 125, volts)
    assert current > 2 * hand


def test_the_two_sets_give_different_ps_peaks_on_the_drawn_sizing(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "BUILD", tmp_path)
    peaks = {}
    for mset in ("psp", "esd"):
        outcome = run.simulate(("hbm_ps", "ss", "drawn_rule", mset, {}), None)
        assert outcome[2] == [], outcome[2]
        peaks[mset] = outcome[1]["protected_peak"]
    print(f"PS at ss: {peaks['psp']:.4f} V in the first set, {peaks['esd']:.4f} V in the second")
    assert peaks["esd"] > peaks["psp"] + 0.5


# the runner

def test_every_hold_stage_gets_the_latch_runs_that_judge_it():
    planned = {run.run_label(entry) for entry in run.planned_runs()}
    for name in run.CANDIDATES:
        owner = run.hold_owner(name)
        for deck in (*run.LATCH_SUPPLIES, *run.HOLD_RAMPS):
            for corner in CORNERS:
                assert run.run_label((deck, corner, owner, "psp", {})) in planned, (name, deck, corner)


def test_every_run_is_named_apart():
    labels = [run.run_label(entry) for entry in run.planned_runs()]
    assert len(labels) == len(set(labels))


@pytest.mark.parametrize("kit, arguments, code, message", [
    (None, [], 1, "PDK_ROOT is not set"),
    ("/nonexistent/nokit", [], 1, "/nonexistent/nokit/ihp-sg13g2"),
    ("short", [], 1, "/sg13g2_io.spi is missing"),
    ("installed", ["--corner", "tt"], 2, "unrecognized arguments"),
], ids=["unset", "no kit", "short kit", "unknown argument"])
def test_the_runner_refuses_before_any_run(tmp_path, kit, arguments, code, message):
    if kit == "short":
        kit = [name for name in ngspice_common.KIT_FILES + run.first.PAD_KIT_FILES
               if not name.endswith("/sg13g2_io.spi")]
    assert_refused(tmp_path, "sizing2", kit, arguments, code, message)

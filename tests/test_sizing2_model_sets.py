# Second junction model set

import math
import shutil
import sys

import pytest

from study_copy import ROOT

sys.path.insert(0, str(ROOT / "study" / "sizing2"))
import model_sets  # noqa: E402
from ngspice_common import CORNERS, FAILURE_MARKS, KIT, NGSPICE, missing_tools, read_figures, run_ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing2" / "sets"
STUDY = ROOT / "study" / "sizing2"
SS = CORNERS["ss"]

# the drawn 24-finger PMOS drain, its kit defaults worked out from the subcircuit's formulas
DRAWN_AREA_UM2 = 22.8
DRAWN_PERIMETER_UM = 129.12


@pytest.fixture
def tools():
    """ngspice and the kit must be here; a missing one fails the test."""
    assert missing_tools([f"{NGSPICE}/models/{model_sets.PARM_FILE}"]) == []


def kit_text(name):
    return (model_sets.kit_models() / name).read_text()


def partial_kit(tmp_path, names, replacements=None):
    """A kit root holding copies of some of the kit's MOS files, some of them replaced."""
    models = tmp_path / "kit" / KIT / NGSPICE / "models"
    models.mkdir(parents=True)
    for name in names:
        shutil.copy(model_sets.kit_models() / name, models / name)
    for name, source in (replacements or {}).items():
        shutil.copy(source, models / name)
    return tmp_path / "kit"


# the card without junctions

def test_written_card_differs_from_the_kit_in_swjuncap_only(tools, tmp_path):
    model_sets.write_card(tmp_path, SS)
    kit = kit_text(model_sets.PARM_FILE)
    written = (tmp_path / model_sets.WRITTEN_PARM).read_text()
    differences = model_sets.card_differences(kit, written)

    models = set(model_sets.parse_cards(kit))
    print(f"{len(models)} models, differences {differences}")
    assert len(models) == 6
    assert {(model, name) for model, name, _, _ in differences} == {(model, "swjuncap") for model in models}
    assert all(float(after) == 0 and float(before) != 0 for _, _, before, after in differences)


def test_card_differences_sees_a_changed_value_and_a_lost_parameter():
    kit = ".model a psp103va type = +1\n+ swjuncap = 3.0 toxo = '2e-09*x y'\n"
    assert model_sets.card_differences(kit, kit) == []
    changed = kit.replace("2e-09*x y", "2e-09*x z")
    assert model_sets.card_differences(kit, changed) == [("a", "toxo", "'2e-09*x y'", "'2e-09*x z'")]
    lost = ".model a psp103va type = +1\n+ swjuncap = 3.0\n"
    assert model_sets.card_differences(kit, lost) == [("a", "toxo", "'2e-09*x y'", None)]


def test_written_includes_are_absolute_and_point_at_the_copies(tools, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    lines = model_sets.write_card("card", SS)
    folder = (tmp_path / "card").resolve()
    corner = folder / f"{SS['mos']}_nojuncap.lib"
    assert lines == [f".include {corner}"]

    # the mod copy is the kit's line for line, but for its parameter card includes
    kit = kit_text(model_sets.MOD_FILE).splitlines()
    written = (folder / model_sets.WRITTEN_MOD).read_text().splitlines()
    assert len(written) == len(kit)
    changed = [(before, after) for before, after in zip(kit, written) if before != after]
    print(f"{len(changed)} include lines changed")
    assert len(changed) == 4
    for before, after in changed:
        assert before.split() == [".include", model_sets.PARM_FILE]
        assert after.split() == [".include", str(folder / model_sets.WRITTEN_PARM)]

    # the corner copy keeps the section's parameters and includes the mod copy
    section = model_sets.library_section(kit_text(model_sets.CORNER_FILE), SS["mos"], "kit")
    parameters = [line.strip() for line in section.splitlines() if line.strip().startswith(".param")]
    text = corner.read_text().splitlines()
    assert [line for line in text if line.startswith(".param")] == parameters
    assert [line for line in text if line.startswith(".include")] == [f".include {folder / model_sets.WRITTEN_MOD}"]


@pytest.mark.parametrize("missing", [model_sets.CORNER_FILE, model_sets.MOD_FILE, model_sets.PARM_FILE])
def test_a_missing_kit_file_fails_naming_its_path(tmp_path, monkeypatch, missing):
    names = [model_sets.CORNER_FILE, model_sets.MOD_FILE, model_sets.PARM_FILE]
    kit = partial_kit(tmp_path, [name for name in names if name != missing])
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(model_sets.ModelError) as failure:
        model_sets.write_card(tmp_path / "card", SS)
    print(failure.value)
    assert str(kit / KIT / NGSPICE / "models" / missing) in str(failure.value)
    assert not (tmp_path / "card" / model_sets.WRITTEN_PARM).exists()


def test_a_parameter_card_without_swjuncap_fails_naming_its_path(tmp_path, monkeypatch):
    kit = partial_kit(tmp_path, [model_sets.CORNER_FILE, model_sets.MOD_FILE],
                      {model_sets.PARM_FILE: CASES / "parm_without_swjuncap.lib"})
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(model_sets.ModelError) as failure:
        model_sets.write_card(tmp_path / "card", SS)
    print(failure.value)
    assert str(kit / KIT / NGSPICE / "models" / model_sets.PARM_FILE) in str(failure.value)
    assert "second_psp" in str(failure.value)
    assert "first_psp" not in str(failure.value)


def test_an_unknown_corner_section_fails(tools, tmp_path):
    with pytest.raises(model_sets.ModelError, match="no section mos_xx"):
        model_sets.write_card(tmp_path, {"mos": "mos_xx"})


# junction geometry

def test_kit_geometry_of_an_even_finger_count():
    # 24 fingers of 5 um: 12 drain stripes of z2, two outer sources of z1 and 11 inner ones
    geometry = model_sets.mos_geometry(120, 24)
    assert geometry["ad"] == pytest.approx(5 * 0.38 / 2 * 24)
    assert geometry["ad"] == pytest.approx(22.8)
    assert geometry["as"] == pytest.approx(5 * (2 * 0.34 + 11 * 0.38))
    assert geometry["pd"] == pytest.approx((5 + 0.38) * 24)
    assert geometry["ps"] == pytest.approx(2 * (5 * 13 + 2 * 0.34 + 11 * 0.38))


def test_kit_geometry_of_an_odd_finger_count():
    # 3 fingers of 10 um: drain and source each one outer z1 stripe and one inner z2 stripe
    geometry = model_sets.mos_geometry(30, 3)
    for name in ("ad", "as"):
        assert geometry[name] == pytest.approx(10 * (0.34 + 0.38))
    for name in ("pd", "ps"):
        assert geometry[name] == pytest.approx(2 * (10 * 2 + 0.34 + 0.38))


def test_kit_geometry_holds_a_narrow_finger_at_wmin():
    geometry = model_sets.mos_geometry(0.2, 2)
    assert geometry["ad"] == pytest.approx(0.15 * 0.38)
    assert geometry["pd"] == pytest.approx((0.15 + 0.38) * 2)


def test_stretched_drain_grows_the_drain_area_and_perimeter_only():
    even = model_sets.mos_geometry(120, 24)
    stretched = model_sets.stretched_drain(even, 120, 24, 1.0)
    assert stretched["ad"] == pytest.approx(12 * 5 * 1.0)
    assert stretched["pd"] == pytest.approx(24 * (5 + 1.0))
    assert (stretched["as"], stretched["ps"]) == (even["as"], even["ps"])

    odd = model_sets.mos_geometry(30, 3)
    stretched = model_sets.stretched_drain(odd, 30, 3, 1.0)
    assert stretched["ad"] == pytest.approx(2 * 10 * 1.0)
    assert stretched["pd"] == pytest.approx(2 * (10 * 2 + 2 * 1.0))
    assert (stretched["as"], stretched["ps"]) == (odd["as"], odd["ps"])


def test_stretched_drain_at_the_drawn_width_changes_nothing_and_narrower_fails():
    odd = model_sets.mos_geometry(30, 3)
    assert model_sets.stretched_drain(odd, 30, 3, 0.38)["ad"] == pytest.approx(odd["ad"] + 10 * 0.04)
    even = model_sets.mos_geometry(120, 24)
    assert model_sets.stretched_drain(even, 120, 24, 0.38) == pytest.approx(even)
    with pytest.raises(ValueError):
        model_sets.stretched_drain(even, 120, 24, 0.37)
    with pytest.raises(ValueError):
        model_sets.stretched_drain(odd, 30, 3, 0.36)


# diode lines

def test_junction_lines_put_anode_and_cathode_the_right_way_round(tools):
    entries = [("up", "p", "pad", "vdd", 22.8, 129.12), ("down", "n", "vss", "pad", 24.3, 139.72)]
    assert model_sets.junction_lines(entries, "area") == [
        "dup pad vdd diodevdd_mod area=22.8 pj=129.12",
        "ddown vss pad diodevss_mod area=24.3 pj=139.72",
    ]
    assert model_sets.esd_include() == f".include {model_sets.kit_models() / model_sets.ESD_FILE}"


def test_perimeter_lines_put_the_series_resistor_on_the_anode(tools, tmp_path):
    entries = [("up", "p", "pad", "vdd", 35, 58.08), ("down", "n", "vss", "pad", 10, 116.16)]
    lines = model_sets.junction_lines(entries, "perimeter", tmp_path)
    assert [line.split()[:3] for line in lines] == [["rup", "pad", "up_series"], ["dup", "up_series", "vdd"],
                                                    ["rdown", "vss", "down_series"], ["ddown", "down_series", "pad"]]
    assert [lines[1].split()[3], lines[3].split()[3]] == ["diodevdd_rs0", "diodevss_rs0"]

    # equal to the kit's area scaling at its 2 kV device, and half its per-area value at twice the perimeter
    assert float(lines[0].split()[3]) == pytest.approx(289.6 / 35, rel=1e-5)
    assert float(lines[2].split()[3]) == pytest.approx(200 / 35 / 2, rel=1e-5)
    copy = tmp_path / model_sets.WRITTEN_ESD
    assert model_sets.esd_include("perimeter", tmp_path) == f".include {copy.resolve()}"
    for kind, model in model_sets.ESD_MODELS.items():
        written = model_sets.read_model(model_sets.SERIES_MODELS[kind], copy)
        kit = model_sets.read_model(model, model_sets.esd_path())
        assert written == dict(kit, rs=0.0)


@pytest.mark.parametrize("scaling", ["area", "perimeter"])
@pytest.mark.parametrize("area", [0.0, -1.0])
def test_zero_or_negative_area_fails(tools, tmp_path, scaling, area):
    with pytest.raises(ValueError, match="must be positive"):
        model_sets.junction_lines([("bad", "p", "a", "b", area, 10.0)], scaling, tmp_path)


def test_an_unknown_kind_fails():
    with pytest.raises(ValueError, match="neither"):
        model_sets.junction_lines([("bad", "x", "a", "b", 1.0, 4.0)], "area")


# guard against the kit's junctions

def run_guard(tmp_path, card_lines, setting=SS):
    corner = "\n".join([*card_lines, f".temp {setting['temp']}", ""])
    code, log = run_ngspice(tmp_path / "run", STUDY / "guard.cir",
                            {"corner.inc": corner, "options.ctl": model_sets.guard_lines()})
    values, problems = read_figures(log, code, ["guard_current"], FAILURE_MARKS)
    print(f"guard_current {values.get('guard_current')} A, problems {problems}")
    assert problems == []
    return values


@pytest.mark.parametrize("corner", CORNERS)
def test_guard_passes_with_the_written_card(tools, tmp_path, corner):
    values = run_guard(tmp_path, model_sets.write_card(tmp_path / "card", CORNERS[corner]), CORNERS[corner])
    assert model_sets.guard_problems(values) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_guard_fails_with_the_kit_card(tools, tmp_path, corner):
    values = run_guard(tmp_path, [f".lib cornerMOSlv.lib {CORNERS[corner]['mos']}"], CORNERS[corner])
    problems = model_sets.guard_problems(values)
    assert len(problems) == 1 and "guard_current" in problems[0]


@pytest.mark.parametrize("value, passes", [(0.99e-6, True), (1e-6, False), (1.01e-6, False), (-0.99e-6, True),
                                           (-1.01e-6, False), (0.207, False), (0.0, True), (-7e-11, True)])
def test_guard_limit(value, passes):
    problems = model_sets.guard_problems({"guard_current": value})
    assert (problems == []) == passes
    assert all("guard_current" in problem for problem in problems)


@pytest.mark.parametrize("log", ["", "figure other 1e-7", "figure guard_current abc", "figure guard_current 1e-7x"])
def test_guard_missing_or_garbled_fails(log):
    values, _ = read_figures(log, 0, [], [])
    problems = model_sets.guard_problems(values)
    assert len(problems) == 1 and "guard_current" in problems[0]


@pytest.mark.parametrize("value", ["1e-7", math.nan, None, True])
def test_guard_value_that_is_not_a_number_fails(value):
    assert len(model_sets.guard_problems({"guard_current": value})) == 1


# hand forward current

def test_reading_a_kit_model(tools):
    model = model_sets.read_model("diodevdd_mod", model_sets.esd_path())
    assert model["is"] == 4.911e-19 and model["rs"] == 289.6 and model["ikf"] == pytest.approx(0.01)
    assert model["isr"] == 5.422e-15 and model["xti"] == 4


@pytest.mark.parametrize("name, message", [("diodevdd_mod", "rs = 28x9.6 is not a number"),
                                           ("diodevss_mod", "not a diode card"),
                                           ("dsub_mod", "cannot parse"),
                                           ("dtwice_mod", "2 .MODEL cards"),
                                           ("dnors_mod", "rs is missing"),
                                           ("dabsent_mod", "0 .MODEL cards")])
def test_a_garbled_or_missing_model_fails(name, message):
    with pytest.raises(model_sets.ModelError) as failure:
        model_sets.read_model(name, CASES / "esd_garbled.lib")
    print(failure.value)
    assert message in str(failure.value)
    assert str(CASES / "esd_garbled.lib") in str(failure.value)


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(model_sets.ModelError, match="missing"):
        model_sets.read_model("diodevdd_mod", tmp_path / "esd.lib")


def run_diode(tmp_path, entry, volts, scaling="area"):
    """ngspice's current of one ESD diode at ss, biased from node anode to node cathode."""
    corner = "\n".join([model_sets.esd_include(scaling, tmp_path / "models"), f".temp {SS['temp']}", ""])
    junction = "\n".join([f".param bias={volts}", *model_sets.junction_lines([entry], scaling, tmp_path / "models"),
                          ""])
    code, log = run_ngspice(tmp_path / "run", STUDY / "diode.cir", {"corner.inc": corner, "junction.inc": junction})
    values, problems = read_figures(log, code, ["forward_current"], FAILURE_MARKS)
    assert problems == []
    return values["forward_current"]


def agrees(simulated, hand):
    print(f"ngspice {simulated:.6g} A, hand {hand:.6g} A")
    return abs(simulated / hand - 1) < model_sets.HAND_TOLERANCE


def test_hand_forward_current_of_diodevdd_agrees_with_ngspice(tools, tmp_path):
    model = model_sets.read_model("diodevdd_mod", model_sets.esd_path())
    hand = model_sets.forward_current(model, DRAWN_AREA_UM2, SS["temp"], 1.5)
    assert 0.01 < hand < 0.1
    entry = ("probe", "p", "anode", "cathode", DRAWN_AREA_UM2, DRAWN_PERIMETER_UM)
    assert agrees(run_diode(tmp_path, entry, 1.5), hand)

    # the tolerance sees a doubled area and swapped terminals
    doubled = ("probe", "p", "anode", "cathode", 2 * DRAWN_AREA_UM2, DRAWN_PERIMETER_UM)
    assert not agrees(run_diode(tmp_path, doubled, 1.5), hand)
    swapped = ("probe", "p", "cathode", "anode", DRAWN_AREA_UM2, DRAWN_PERIMETER_UM)
    assert not agrees(run_diode(tmp_path, swapped, 1.5), hand)


def test_hand_forward_current_of_diodevdd_at_low_bias_agrees_with_ngspice(tools, tmp_path):
    # at 0.3 V the recombination current carries about a third of the total
    model = model_sets.read_model("diodevdd_mod", model_sets.esd_path())
    hand = model_sets.forward_current(model, DRAWN_AREA_UM2, SS["temp"], 0.3)
    entry = ("probe", "p", "anode", "cathode", DRAWN_AREA_UM2, DRAWN_PERIMETER_UM)
    assert agrees(run_diode(tmp_path, entry, 0.3), hand)


def test_hand_forward_current_of_diodevss_agrees_with_ngspice(tools, tmp_path):
    model = model_sets.read_model("diodevss_mod", model_sets.esd_path())
    hand = model_sets.forward_current(model, 24.3, SS["temp"], 0.9)
    assert agrees(run_diode(tmp_path, ("probe", "n", "anode", "cathode", 24.3, 139.72), 0.9), hand)
    assert not agrees(run_diode(tmp_path, ("probe", "n", "anode", "cathode", 48.6, 139.72), 0.9), hand)
    assert not agrees(run_diode(tmp_path, ("probe", "n", "cathode", "anode", 24.3, 139.72), 0.9), hand)


def test_perimeter_scaling_runs_its_own_resistance(tools, tmp_path):
    model = model_sets.read_model("diodevdd_mod", model_sets.esd_path())

    # equal to the area scaling at the kit's 2 kV device
    reference = model_sets.forward_current(model, 35, SS["temp"], 1.5)
    assert agrees(run_diode(tmp_path, ("probe", "p", "anode", "cathode", 35, 58.08), 1.5, "perimeter"), reference)

    # at the drawn drain, the series resistance follows its perimeter
    resistance = 289.6 * (58.08 / 35) / DRAWN_PERIMETER_UM
    hand = model_sets.forward_current(dict(model, rs=resistance * DRAWN_AREA_UM2), DRAWN_AREA_UM2, SS["temp"], 1.5)
    entry = ("probe", "p", "anode", "cathode", DRAWN_AREA_UM2, DRAWN_PERIMETER_UM)
    assert agrees(run_diode(tmp_path, entry, 1.5, "perimeter"), hand)
    assert not agrees(run_diode(tmp_path, entry, 1.5, "area"), hand)


@pytest.mark.parametrize("area, volts", [(0.0, 1.5), (-1.0, 1.5), (22.8, 0.0)])
def test_hand_forward_current_refuses_a_bad_point(tools, area, volts):
    model = model_sets.read_model("diodevdd_mod", model_sets.esd_path())
    with pytest.raises(ValueError):
        model_sets.forward_current(model, area, SS["temp"], volts)

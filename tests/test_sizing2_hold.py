# Hold stages of the second sizing

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
sys.path.insert(0, str(ROOT / "study" / "sizing2"))
import hold  # noqa: E402
import ngspice_common  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing2" / "hold"
KEEPER = "keep_w0p15_l4"
DETECTOR = next(name for name, stage in hold.HOLDS.items() if stage["kind"] == "detector")
RELEASED = {"trig_end": 0.1, "supply_end": 1e-6, "release_time": 1.5e-6}

OP_DECK = """* hold stage operating point
.include corner.inc
.include candidate.inc
.include macro.spice
.include down.inc
xmacro padp padn rxp rxn vdd 0 trig trigb rx_pair
vdd vdd 0 1.2
vpadp padp 0 0
vpadn padn 0 0
.control
set num_threads=1
op
let trig_op = v(trig)
let supply_op = -i(vdd)
echo "figure trig_op $&trig_op"
echo "figure supply_op $&supply_op"
.endc
.end
"""


def candidate_text(name):
    """The drawn sizing of the case file with the hold stage's own parameters."""
    changes = hold.hold_params(name)
    lines = []
    for line in (CASES / "candidate.inc").read_text().splitlines():
        match = re.match(r"\.param (\w+)=", line)
        if match and match.group(1) in changes:
            line = f".param {match.group(1)}={changes[match.group(1)]}u"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_files(name, corner):
    setting = ngspice_common.CORNERS[corner]
    corner_text = "\n".join([f".param vsupply={setting['vdd']}", *ngspice_common.corner_libraries(setting), ""])
    return {"corner.inc": corner_text, "candidate.inc": candidate_text(name),
            "macro.spice": ROOT / "study" / "sizing2" / "macro.spice",
            "down.inc": ".subckt down_diode anode cathode\n.ends down_diode\n", "stripes.inc": "",
            "pad_junctions.inc": "", "rail_junctions.inc": "", "hold.inc": hold.hold_text(name),
            "saves.ctl": "", "clamps.ctl": ""}


def run_deck(tmp_path, deck, name, corner, extra):
    """Figures of one ngspice run; a missing ngspice or kit fails the test."""
    assert not ngspice_common.missing_tools(), "ngspice or the kit is missing"
    files = dict(run_files(name, corner), **extra)
    deck_path = tmp_path / "op.cir" if deck == "op" else ROOT / "study" / "sizing2" / f"{deck}.cir"
    if deck == "op":
        deck_path.write_text(OP_DECK)
    print(f"running {deck} with hold stage {name} at {corner}")
    code, text = ngspice_common.run_ngspice(tmp_path / "run", deck_path, files)
    return code, text


# hold.inc text and its devices

@pytest.mark.parametrize("name", [KEEPER, DETECTOR])
def test_the_hold_text_converges_at_tt(tmp_path, name):
    code, text = run_deck(tmp_path, "op", name, "tt", {})
    values, problems = ngspice_common.read_figures(text, code, ["trig_op", "supply_op"], ngspice_common.FAILURE_MARKS)
    print(values, problems)
    assert problems == []
    assert abs(values["trig_op"]) < 0.05
    assert 0 < values["supply_op"] < 10e-6


def parsed_devices(text):
    """(instance, type, drain, gate, source, bulk) of every MOS line in a hold.inc text."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = "n" if fields[5] == "sg13_lv_nmos" else "p"
            found.append((f"{hold.RAIL}.{fields[0].lower()}", kind,
                          *(hold.node_path(node) for node in fields[1:5])))
    return found


@pytest.mark.parametrize("name", list(hold.HOLDS))
def test_hold_devices_names_every_mos_of_the_text(name):
    text = hold.hold_text(name)
    parsed = parsed_devices(text)
    listed = hold.hold_devices(name)
    print(f"{name}: {len(parsed)} MOS in the text, {len(listed)} listed")
    assert sorted(parsed) == sorted(listed)

    # keep every instance unique and inside the hold's own names
    instances = [line.split()[0] for line in text.splitlines() if line and not line.startswith("*")]
    assert len(instances) == len(set(instances))
    assert all(instance.startswith("xhold") for instance in instances)


def test_the_node_paths_follow_the_stress_table():
    assert hold.hold_devices(KEEPER) == [("xmacro.xrail.xhold_keep", "p", "trig", "trigb", "xmacro.xrail.vdd_dev",
                                          "xmacro.xrail.vdd_dev")]
    assert any(device[2] == "trig" for device in hold.hold_devices(DETECTOR))


def test_only_a_detector_changes_the_coupling_cap():
    assert hold.hold_params("none") == {}
    assert hold.hold_params(KEEPER) == {}
    assert set(hold.hold_params(DETECTOR)) == {"cap_side"}


@pytest.mark.parametrize("function", [hold.hold_text, hold.hold_devices, hold.hold_params])
def test_an_unknown_hold_fails(function):
    with pytest.raises(hold.HoldError, match="keep_w9"):
        function("keep_w9")


# latch verdict

@pytest.mark.parametrize("key, inside, past", [
    ("trig_end", 0.4299, 0.4301),
    ("supply_end", 99.99e-6, 100.01e-6),
    ("release_time", 0.999, 1.0),
])
def test_latched_just_inside_and_just_past_each_limit(key, inside, past):
    assert hold.latched(dict(RELEASED, **{key: inside})) is None
    reason = hold.latched(dict(RELEASED, **{key: past}))
    print(f"{key} {past}: {reason}")
    assert reason


@pytest.mark.parametrize("key", list(RELEASED))
def test_latched_fails_on_a_missing_figure(key):
    values = {name: value for name, value in RELEASED.items() if name != key}
    with pytest.raises(hold.HoldError, match=key):
        hold.latched(values)


@pytest.mark.parametrize("garbled", ["0.1x", None, math.nan, math.inf, True])
def test_latched_fails_on_a_garbled_figure(garbled):
    with pytest.raises(hold.HoldError, match="trig_end"):
        hold.latched(dict(RELEASED, trig_end=garbled))


# reading the logs

def latch_log(**changes):
    values = dict(RELEASED, end_time=hold.LATCH_STOP_S)
    values.update(changes)
    return "\n".join(f"figure {name} {value}" for name, value in values.items())


def test_a_finished_latch_log_passes():
    values, problems = hold.read_log("latch", 0, latch_log(), hold.LATCH_STOP_S)
    assert problems == []
    assert values["release_time"] == RELEASED["release_time"]


def test_a_latch_log_counts_as_finished_only_up_to_its_end():
    _, problems = hold.read_log("latch", 0, latch_log(end_time=hold.LATCH_STOP_S * 0.999), hold.LATCH_STOP_S)
    assert problems == []
    _, problems = hold.read_log("latch", 0, latch_log(end_time=hold.LATCH_STOP_S * 0.9989), hold.LATCH_STOP_S)
    assert any("stalled" in problem for problem in problems)


def test_a_missing_or_garbled_log_figure_fails():
    text = "\n".join(line for line in latch_log().splitlines() if "supply_end" not in line)
    _, problems = hold.read_log("latch", 0, text, hold.LATCH_STOP_S)
    assert any("supply_end" in problem for problem in problems)
    _, problems = hold.read_log("latch", 0, latch_log(trig_end="0.x"), hold.LATCH_STOP_S)
    assert any("trig_end" in problem for problem in problems)
    _, problems = hold.read_log("hold_ramp", 0, latch_log(), 15e-6)
    assert any("supply_after" in problem for problem in problems)


def test_an_aborted_run_fails_even_with_exit_code_zero():
    _, problems = hold.read_log("latch", 0, latch_log() + "\ntran simulation(s) aborted\n", hold.LATCH_STOP_S)
    assert problems


# decks in ngspice

def test_the_weak_keeper_releases_at_tt(tmp_path):
    code, text = run_deck(tmp_path, "latch", KEEPER, "tt", {"latch.inc": hold.latch_settings(1.32)})
    values, problems = hold.read_log("latch", code, text, hold.LATCH_STOP_S)
    print(values, problems)
    assert problems == []
    assert hold.latched(values) is None
    assert 0 < values["release_time"] < hold.LATCH_STOP_S


def test_the_supply_settles_after_a_ramp_without_hold(tmp_path):
    ramp_time = 10e-6
    code, text = run_deck(tmp_path, "hold_ramp", "none", "tt", {"hold_ramp.inc": hold.ramp_settings(1.32, ramp_time)})
    values, problems = hold.read_log("hold_ramp", code, text, ramp_time + hold.AFTER_RAMP_S)
    print(values, problems)
    assert problems == []
    assert values["trig_after"] < 0.05
    assert 0 < values["supply_after"] < 10e-6

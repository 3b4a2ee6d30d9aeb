# In-cell resistance of cells drawn to the ESD current rule

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study" / "sizing2"))
import cells  # noqa: E402

LOCAL = {"w_um": 50.0, "ng": 5, "l_um": 0.13, "drain_um": 0.38, "source_um": 0.38}


@pytest.fixture(scope="module")
def rules():
    return cells.read_rules()


def fake_rules(tmp_path, **changes):
    table = {"Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07, "Cnt_f": 0.11, "V1_a": 0.19, "V1_b": 0.22, "V1_c1": 0.05}
    table.update(changes)
    path = tmp_path / cells.KIT / cells.RULE_FILE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"drc_rules": {key: value for key, value in table.items() if value is not None}}))
    return tmp_path


# cut counts

def test_the_local_clamp_drain_is_summed_by_hand_from_its_cuts(rules):
    # Three drain stripes of a 10 um finger: (10 - 2 * 0.07 - 0.16) / 0.34 + 1 = 29 contacts
    # and (10 - 2 * 0.05 - 0.19) / 0.41 + 1 = 24 Via1 cuts each, at 22 and 20 Ohm (res_wcs).
    hand = 22.0 / (3 * 29) + 20.0 / (3 * 24)
    values = cells.rule_resistances({"local": LOCAL}, "res_wcs", rules)
    assert values["r_local_drain"] == pytest.approx(hand, rel=1e-9)
    assert cells.path_cuts(LOCAL, rules)["drain"] == {"Cont": 87, "Via1": 72}


def test_each_resistor_case_takes_its_own_column(rules):
    low, typical, high = (cells.rule_resistances({"local": LOCAL}, case, rules)["r_local_drain"]
                          for case in ("res_bcs", "res_typ", "res_wcs"))
    assert low == pytest.approx(8.0 / 87 + 5.0 / 72)
    assert typical == pytest.approx(17.0 / 87 + 9.0 / 72)
    assert low < typical < high


def test_an_unknown_resistor_case_fails(rules):
    with pytest.raises(cells.CellError, match="unknown resistor case"):
        cells.rule_resistances({"local": LOCAL}, "res_nokit", rules)


def test_odd_and_even_finger_counts_share_their_drains():
    assert cells.stripes(5) == (3, 3)
    assert cells.stripes(24) == (12, 13)
    assert cells.stripes(1) == (1, 1)
    for bad in (0, -2, 2.5):
        with pytest.raises(cells.CellError, match="finger count"):
            cells.stripes(bad)


def test_a_second_contact_column_fits_from_0_72_um_only(rules):
    assert cells.columns(0.72, rules) == 2
    assert cells.columns(0.715, rules) == 1
    assert cells.columns(0.38, rules) == 1
    with pytest.raises(cells.CellError, match="holds no contact"):
        cells.columns(0.375, rules)


def test_a_cut_row_counts_up_to_its_last_whole_pitch():
    assert cells.cuts_along(0.16 + 0.14 + 0.34, 0.16, 0.18, 0.07) == 2
    assert cells.cuts_along(0.16 + 0.14 + 0.335, 0.16, 0.18, 0.07) == 1
    with pytest.raises(cells.CellError, match="holds no cut"):
        cells.cuts_along(0.29, 0.16, 0.18, 0.07)


def test_wider_drains_halve_the_drain_path_only(rules):
    wide = dict(LOCAL, drain_um=0.72)
    narrow = cells.rule_resistances({"local": LOCAL}, "res_wcs", rules)
    values = cells.rule_resistances({"local": wide}, "res_wcs", rules)
    assert values["r_local_drain"] == pytest.approx(narrow["r_local_drain"] / 2)
    assert values["r_local_source"] == narrow["r_local_source"]


def test_a_path_without_cuts_fails():
    with pytest.raises(cells.CellError, match="with 0 cuts at Via1"):
        cells.cut_ohm({"Cont": 10, "Via1": 0}, 2)


# the current rule

def test_the_current_rule_passes_from_34_contacts_and_17_vias():
    assert cells.current_check({"Cont": 34, "Via1": 17}) == []
    short = cells.current_check({"Cont": 33, "Via1": 16})
    assert len(short) == 2 and short[0].startswith("Cont: 33 cuts") and short[1].startswith("Via1: 16 cuts")


# the rule file

def test_the_kit_rules_are_read_by_name(tmp_path):
    rules = cells.read_rules(fake_rules(tmp_path, Cnt_b=0.2))
    assert rules["cont_space"] == 0.2


@pytest.mark.parametrize("change", [{"V1_c1": None}, {"Cnt_a": "wide"}, {"Cnt_f": 0}])
def test_a_missing_or_garbled_rule_fails(tmp_path, change):
    with pytest.raises(cells.CellError, match="is missing or not a positive number"):
        cells.read_rules(fake_rules(tmp_path, **change))


def test_a_missing_or_unreadable_rule_file_fails(tmp_path):
    with pytest.raises(cells.CellError, match="cannot read the rule table"):
        cells.read_rules(tmp_path)
    root = fake_rules(tmp_path)
    (root / cells.KIT / cells.RULE_FILE).write_text("{not json")
    with pytest.raises(cells.CellError, match="cannot read the rule table"):
        cells.read_rules(root)


def test_an_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(cells.CellError, match="PDK_ROOT is not set"):
        cells.read_rules()

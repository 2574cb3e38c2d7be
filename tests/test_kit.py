# =============================================================================
# test_kit.py          kit rule and layer tables
# =============================================================================

import json

import pytest

from iterchain.kit import Kit, KitError, read_rules, rule_table_path, RULES_USED


def test_rules_match_layout_rules_rev_0_4():
    kit = Kit()
    printed = {"Act_b": 0.21, "Gat_a": 0.13, "Cnt_a": 0.16, "Cnt_f": 0.11, "M1_b": 0.18}
    for name, value in printed.items():
        assert kit.rule(name) == pytest.approx(value)


def test_every_listed_rule_has_a_section():
    assert all(section.replace(".", "").isdigit() for section in RULES_USED.values())
    read_rules(rule_table_path())


def test_missing_rule_names_the_file(tmp_path):
    table = json.loads(rule_table_path().read_text())
    del table["drc_rules"]["Cnt_f"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match=r"rules\.json: rule Cnt_f is missing"):
        read_rules(path)


def test_garbled_table_names_the_file(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Act_b": 0.21,')
    with pytest.raises(KitError, match=r"rules\.json: garbled rule table"):
        read_rules(path)


def test_rule_without_a_number_fails(tmp_path):
    table = json.loads(rule_table_path().read_text())
    table["drc_rules"]["M1_b"] = "No value"
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match="M1_b has no number"):
        read_rules(path)


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(KitError, match="nothere.json: cannot read"):
        read_rules(tmp_path / "nothere.json")


def test_missing_layer_table_fails(tmp_path):
    with pytest.raises(KitError, match="layers.lyp"):
        Kit(layers_path=tmp_path / "layers.lyp")


def test_layers_from_the_kit():
    kit = Kit()
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("prBoundary", "boundary") == (189, 4)

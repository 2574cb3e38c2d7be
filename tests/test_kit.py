# =============================================================================
# test_kit.py          kit rule and layer tables
# =============================================================================

import copy
import json
import re
import xml.etree.ElementTree as ElementTree

import pytest

from iterchain.kit import (Kit, KitError, RULES_USED, ZERO_ALLOWED, klayout_tech, layer_table_path,
                           read_layers, read_rules, rule_table_path)

KINDS = {"grid", "width", "space", "enclosure", "extension", "area"}

# The kit's decks call the Metal(n) and Via(n) rules by their Metal2 and Via2 names
DECK_NAMES = {"Mn": "M2", "Vn": "V2"}
DECK_RULE  = re.compile(r"(?<![\d.])(\d+\.\d+)\.\s+([A-Za-z0-9]+\.[a-z]\d?)(?![\w.])")


# -----------------------------------------------------------------------------
# Rule table
# -----------------------------------------------------------------------------

def write_rules(tmp_path, **changes):
    table = json.loads(rule_table_path().read_text())
    table["drc_rules"].update(changes)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    return path


def deck_sections():
    # Lines such as "5.14. Cnt.c Min. Activ enclosure of Cont"; "8.3. Cnt.c.SRAM" is a different rule
    sections = {}
    for path in (klayout_tech() / "drc").rglob("*"):
        if path.suffix not in (".drc", ".md"):
            continue
        for section, rule in DECK_RULE.findall(path.read_text()):
            sections.setdefault(rule, set()).add(section)
    return sections


def test_rules_match_the_printed_layout_rules():
    kit = Kit()
    printed = {"Act_b": 0.21, "Gat_a": 0.13, "Cnt_a": 0.16, "Cnt_f": 0.11, "M1_b": 0.18, "Mn_c": 0.005}
    for name, value in printed.items():
        assert kit.rule(name) == pytest.approx(value)


def test_every_listed_rule_has_a_section():
    by_layer = {}
    for name, (section, kind) in RULES_USED.items():
        assert re.fullmatch(r"\d+\.\d+", section), name
        assert kind in KINDS, name
        by_layer.setdefault(name.split("_")[0], set()).add(section)
    assert all(len(sections) == 1 for sections in by_layer.values()), by_layer

    printed = deck_sections()
    compared = []
    for name, (section, _) in RULES_USED.items():
        layer, _, letter = name.partition("_")
        rule = f"{DECK_NAMES.get(layer, layer)}.{letter}"
        if rule in printed:
            assert printed[rule] == {section}, (name, printed[rule])
            compared.append(name)
    assert {"Act_a", "Cnt_c", "M1_a", "Mn_a", "V1_c", "Vn_c"} <= set(compared)

    assert sorted(read_rules(rule_table_path())) == sorted(RULES_USED)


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
    path = write_rules(tmp_path, M1_b="No value")
    with pytest.raises(KitError, match="M1_b has no number"):
        read_rules(path)


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(KitError, match="nothere.json: cannot read"):
        read_rules(tmp_path / "nothere.json")


@pytest.mark.parametrize("name", [name for name, (_, kind) in RULES_USED.items() if kind not in ZERO_ALLOWED])
def test_zero_rule_fails(tmp_path, name):
    path = write_rules(tmp_path, **{name: 0})
    with pytest.raises(KitError, match=rf"rules\.json: rule {name} is 0"):
        read_rules(path)


@pytest.mark.parametrize("name", ("M1_c", "Mn_c"))
def test_zero_enclosure_is_read(tmp_path, name):
    assert read_rules(write_rules(tmp_path, **{name: 0.0}))[name] == 0.0


@pytest.mark.parametrize("name", ("M1_b", "M1_c", "grid"))
def test_negative_rule_fails(tmp_path, name):
    path = write_rules(tmp_path, **{name: -0.01})
    with pytest.raises(KitError, match=rf"rules\.json: rule {name} is negative"):
        read_rules(path)


# -----------------------------------------------------------------------------
# Layer table
# -----------------------------------------------------------------------------

def kit_layers():
    return ElementTree.parse(layer_table_path())


def entry(tree, name):
    return next(item for item in tree.getroot() if item.findtext("name") == name)


def write_layers(tmp_path, tree):
    path = tmp_path / "layers.lyp"
    tree.write(path, encoding="utf-8", xml_declaration=True)
    return path


def test_missing_layer_table_fails(tmp_path):
    with pytest.raises(KitError, match="layers.lyp"):
        Kit(layers_path=tmp_path / "layers.lyp")


def test_layers_from_the_kit():
    kit = Kit()
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("prBoundary", "boundary") == (189, 4)


def test_kit_table_written_back_reads_the_same(tmp_path):
    assert read_layers(write_layers(tmp_path, kit_layers())) == read_layers(layer_table_path())


def test_garbled_layer_source_fails(tmp_path):
    tree = kit_layers()
    entry(tree, "Metal1.drawing").find("source").text = "8-0"
    path = write_layers(tmp_path, tree)
    with pytest.raises(KitError, match=r"layers\.lyp: layer Metal1\.drawing \(entry \d+\) has a garbled source '8-0'"):
        read_layers(path)


def test_layer_listed_twice_fails(tmp_path):
    tree = kit_layers()
    second = copy.deepcopy(entry(tree, "Metal1.drawing"))
    second.find("source").text = "8/40"
    tree.getroot().append(second)
    path = write_layers(tmp_path, tree)
    with pytest.raises(KitError, match=r"layers\.lyp: layer Metal1\.drawing \(entry \d+\) is listed twice"):
        read_layers(path)


def test_layer_without_a_name_fails(tmp_path):
    tree = kit_layers()
    entry(tree, "Via2.drawing").find("name").text = "Via2"
    path = write_layers(tmp_path, tree)
    with pytest.raises(KitError, match=r"layers\.lyp: layer Via2 \(entry \d+\) has no LAYER\.PURPOSE name"):
        read_layers(path)


def test_incomplete_layer_table_fails(tmp_path):
    tree = kit_layers()
    tree.getroot().remove(entry(tree, "Via2.drawing"))
    path = write_layers(tmp_path, tree)
    with pytest.raises(KitError, match=r"layers\.lyp: layer Via2\.drawing is missing"):
        read_layers(path)


def test_truncated_layer_table_fails(tmp_path):
    text = layer_table_path().read_text()
    path = tmp_path / "layers.lyp"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(KitError, match=r"layers\.lyp: garbled layer table"):
        read_layers(path)

# =============================================================================
# kit.py          IHP SG13G2 layer numbers and rule values
# =============================================================================

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Rules the generator uses, with their section in SG13G2 Layout Rules
# -----------------------------------------------------------------------------

RULES_USED = {
    "grid":   "1.4",
    "NW_c":   "5.1",
    "NW_d":   "5.1",
    "Act_a":  "5.5",
    "Act_b":  "5.5",
    "Act_c":  "5.5",
    "Gat_a":  "5.8",
    "Gat_b":  "5.8",
    "Gat_c":  "5.8",
    "Gat_d":  "5.8",
    "pSD_c":  "5.10",
    "pSD_d":  "5.10",
    "pSD_i":  "5.10",
    "pSD_j":  "5.10",
    "Cnt_a":  "5.14",
    "Cnt_b":  "5.14",
    "Cnt_c":  "5.14",
    "Cnt_d":  "5.14",
    "Cnt_e":  "5.14",
    "Cnt_f":  "5.14",
    "M1_a":   "5.16",
    "M1_b":   "5.16",
    "M1_c":   "5.16",
    "M1_c1":  "5.16",
    "M1_d":   "5.16",
    "Mn_a":   "5.17",
    "Mn_b":   "5.17",
    "Mn_c":   "5.17",
    "Mn_d":   "5.17",
    "V1_a":   "5.19",
    "V1_b":   "5.19",
    "V1_c":   "5.19",
    "V1_c1":  "5.19",
    "Vn_a":   "5.20",
    "Vn_b":   "5.20",
    "Vn_c":   "5.20",
    "Vn_c1":  "5.20",
}

LAYERS_USED = (
    "Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2",
    "Via2", "Metal3", "Via3", "Metal4", "prBoundary",
)


# -----------------------------------------------------------------------------
# Kit paths
# -----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def klayout_tech():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def rule_table_path():
    return klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def layer_table_path():
    return klayout_tech() / "sg13g2.lyp"


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_rules(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: cannot read the rule table ({error.strerror})")
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: garbled rule table ({error.msg}, line {error.lineno})")
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise KitError(f"{path}: no drc_rules table")

    values = {}
    for name in RULES_USED:
        if name not in rules:
            raise KitError(f"{path}: rule {name} is missing")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{path}: rule {name} has no number ({value!r})")
        values[name] = float(value)
    return values


def read_layers(path):
    path = Path(path)
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise KitError(f"{path}: cannot read the layer table ({error.strerror})")
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: garbled layer table ({error})")

    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if "." not in name or "/" not in source:
            continue
        try:
            layer, datatype = (int(part) for part in source.split("/"))
        except ValueError:
            raise KitError(f"{path}: layer {name} has a garbled source {source!r}")
        layers[name] = (layer, datatype)

    for name in LAYERS_USED:
        if f"{name}.drawing" not in layers:
            raise KitError(f"{path}: layer {name}.drawing is missing")
    return layers


# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

class Kit:
    def __init__(self, rules_path=None, layers_path=None):
        self.rules_path = Path(rules_path or rule_table_path())
        self.layers_path = Path(layers_path or layer_table_path())
        self.rules = read_rules(self.rules_path)
        self.layers = read_layers(self.layers_path)
        self.grid = self.nm("grid")

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"{self.rules_path}: rule {name} is not in the generator's list")
        return self.rules[name]

    def nm(self, name):
        return round(self.rule(name) * 1000)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"{self.layers_path}: layer {key} is missing")
        return self.layers[key]


@lru_cache(maxsize=1)
def default_kit():
    return Kit()

# =============================================================================
# kit.py          IHP SG13G2 layer numbers and rule values
# =============================================================================

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Rules the generator uses: section in SG13G2 Layout Rules, and kind
# -----------------------------------------------------------------------------

RULES_USED = {
    "grid":   ("1.4",   "grid"),
    "NW_c":   ("5.1",   "enclosure"),
    "NW_d":   ("5.1",   "space"),
    "Act_a":  ("5.5",   "width"),
    "Act_b":  ("5.5",   "space"),
    "Act_c":  ("5.5",   "extension"),
    "Gat_a":  ("5.8",   "width"),
    "Gat_b":  ("5.8",   "space"),
    "Gat_c":  ("5.8",   "extension"),
    "Gat_d":  ("5.8",   "space"),
    "pSD_c":  ("5.10",  "enclosure"),
    "pSD_d":  ("5.10",  "space"),
    "pSD_i":  ("5.10",  "enclosure"),
    "pSD_j":  ("5.10",  "space"),
    "Cnt_a":  ("5.14",  "width"),
    "Cnt_b":  ("5.14",  "space"),
    "Cnt_c":  ("5.14",  "enclosure"),
    "Cnt_d":  ("5.14",  "enclosure"),
    "Cnt_e":  ("5.14",  "space"),
    "Cnt_f":  ("5.14",  "space"),
    "M1_a":   ("5.16",  "width"),
    "M1_b":   ("5.16",  "space"),
    "M1_c":   ("5.16",  "enclosure"),
    "M1_c1":  ("5.16",  "enclosure"),
    "M1_d":   ("5.16",  "area"),
    "Mn_a":   ("5.17",  "width"),
    "Mn_b":   ("5.17",  "space"),
    "Mn_c":   ("5.17",  "enclosure"),
    "Mn_d":   ("5.17",  "area"),
    "V1_a":   ("5.19",  "width"),
    "V1_b":   ("5.19",  "space"),
    "V1_c":   ("5.19",  "enclosure"),
    "V1_c1":  ("5.19",  "enclosure"),
    "Vn_a":   ("5.20",  "width"),
    "Vn_b":   ("5.20",  "space"),
    "Vn_c":   ("5.20",  "enclosure"),
    "Vn_c1":  ("5.20",  "enclosure"),
}

# Only an enclosure may be 0 (M1_c lets Metal1 end flush with Cont). Any other
# rule read as 0 would quietly switch its check off, so it is refused.
ZERO_ALLOWED = ("enclosure",)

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
    for name, (_, kind) in RULES_USED.items():
        if name not in rules:
            raise KitError(f"{path}: rule {name} is missing")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{path}: rule {name} has no number ({value!r})")
        if value < 0:
            raise KitError(f"{path}: rule {name} is negative ({value})")
        if value == 0 and kind not in ZERO_ALLOWED:
            raise KitError(f"{path}: rule {name} is 0, and a {kind} rule must be above 0")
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
    for number, entry in enumerate(tree.iter("properties"), start=1):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").split("@")[0].strip()
        label = f"{name} (entry {number})" if name else f"entry {number}"
        if not re.fullmatch(r"[A-Za-z]\w*\.\w+", name):
            raise KitError(f"{path}: layer {label} has no LAYER.PURPOSE name")
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not match:
            raise KitError(f"{path}: layer {label} has a garbled source {source!r}")
        if name in layers:
            raise KitError(f"{path}: layer {label} is listed twice")
        layers[name] = (int(match.group(1)), int(match.group(2)))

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

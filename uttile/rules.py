"""Rule values and layer numbers read from the installed process kit."""

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(Exception):
    pass


def kit_root(kit=KIT, pdk_root=None):
    parent = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    root = parent / kit
    if root.is_dir():
        return root
    if parent.name == kit or (parent / "libs.tech").is_dir():
        raise RuleError(f"{parent} is the folder of {kit} itself; PDK_ROOT must name the folder "
                        f"that holds it, {parent.parent}")
    raise RuleError(f"process kit {kit} is not installed under {parent}")


class Rules:
    """Rule values in um by the deck's rule names ("Gat.c" or "Gat_c"), and layers by name."""

    def __init__(self, kit=KIT, pdk_root=None, rule_table=None, layer_table=None):
        self.kit = kit
        root = None
        if rule_table is None or layer_table is None:
            root = kit_root(kit, pdk_root)
        self.rule_path = Path(rule_table) if rule_table else root / RULE_TABLE
        self.layer_path = Path(layer_table) if layer_table else root / LAYER_TABLE
        self._values = self._read_rules(self.rule_path)
        self._layers = self._read_layers(self.layer_path)

    @staticmethod
    def _read_rules(path):
        if not path.is_file():
            raise RuleError(f"rule value table {path} is missing")
        try:
            table = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RuleError(f"rule value table {path} is not JSON: {error}") from None
        rules = table.get("drc_rules") if isinstance(table, dict) else None
        if not isinstance(rules, dict):
            raise RuleError(f"rule value table {path} has no drc_rules section")
        return rules

    @staticmethod
    def _read_layers(path):
        if not path.is_file():
            raise RuleError(f"layer table {path} is missing")
        text = path.read_text()
        layers = {}
        pattern = r"<name>\s*([^<\s]+)\s*</name>\s*<source>\s*(\d+)/(\d+)"
        for match in re.finditer(pattern, text):
            layers[match.group(1)] = (int(match.group(2)), int(match.group(3)))
        if not layers:
            raise RuleError(f"layer table {path} names no layer")
        return layers

    def value(self, name):
        key = name.replace(".", "_")
        if key not in self._values:
            raise RuleError(f"rule {name} is not in {self.rule_path}")
        raw = self._values[key]
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise RuleError(f"rule {name} in {self.rule_path} is not a number: {raw!r}")
        return float(raw)

    def __getitem__(self, name):
        return self.value(name)

    def dbu(self, name, dbu=0.001):
        """Rule value in database units, rounded up so the rule is kept."""
        return int(-(-round(self.value(name) / dbu, 6) // 1))

    def layer(self, name):
        """(layer, datatype) of "Activ" (drawing) or "Metal1.pin"."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self._layers:
            raise RuleError(f"layer {name} is not in {self.layer_path}")
        return self._layers[key]

import json

import pytest

from uttile.rules import RuleError, Rules, kit_root


def test_values_by_either_name(rules):
    assert rules["Gat.c"] == rules["Gat_c"] == pytest.approx(0.18)
    assert rules.dbu("Cnt.f") == 110


def test_layers(rules):
    assert rules.layer("Activ") == (1, 0)
    assert rules.layer("Metal1.pin") == (8, 2)
    assert rules.layer("Metal1.text") == (8, 25)


def test_kit_not_installed():
    with pytest.raises(RuleError, match="nokit is not installed"):
        kit_root("nokit")
    with pytest.raises(RuleError, match="nokit"):
        Rules(kit="nokit")


def test_missing_table(tmp_path, rules):
    with pytest.raises(RuleError, match="missing"):
        Rules(rule_table=tmp_path / "none.json", layer_table=rules.layer_path)


def test_missing_layer_table(tmp_path, rules):
    with pytest.raises(RuleError, match="layer table .* is missing"):
        Rules(rule_table=rules.rule_path, layer_table=tmp_path / "none.lyp")


def test_missing_rule(cases, rules):
    table = Rules(rule_table=cases / "rules" / "table.json", layer_table=rules.layer_path)
    with pytest.raises(RuleError, match="rule Gat.c is not in .*table.json"):
        table["Gat.c"]


def test_value_not_a_number(cases, rules):
    table = Rules(rule_table=cases / "rules" / "table.json", layer_table=rules.layer_path)
    assert table["Act.a"] == pytest.approx(0.15)
    with pytest.raises(RuleError, match="rule Act.b in .* is not a number: '0.21um'"):
        table["Act.b"]
    with pytest.raises(RuleError, match="rule Cnt.a .* is not a number: True"):
        table["Cnt.a"]


def test_garbled_tables(tmp_path, rules):
    broken = tmp_path / "broken.json"
    broken.write_text("{ drc_rules: ")
    with pytest.raises(RuleError, match="is not JSON"):
        Rules(rule_table=broken, layer_table=rules.layer_path)
    broken.write_text(json.dumps({"rules": {}}))
    with pytest.raises(RuleError, match="no drc_rules section"):
        Rules(rule_table=broken, layer_table=rules.layer_path)
    layers = tmp_path / "layers.lyp"
    layers.write_text("<layer-properties></layer-properties>")
    with pytest.raises(RuleError, match="names no layer"):
        Rules(rule_table=rules.rule_path, layer_table=layers)


def test_unknown_layer(rules):
    with pytest.raises(RuleError, match="layer Metal9 is not in"):
        rules.layer("Metal9")

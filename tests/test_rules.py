# Rule table loader tests

import copy
from pathlib import Path

import pytest
import yaml

from urlac import rules as rule_table
from urlac.rules import RuleError

CASES = Path(__file__).parent / "cases"
TABLE = yaml.safe_load(rule_table.TABLE.read_text())
FAULTS = yaml.safe_load((CASES / "rule_table_faults.yaml").read_text())


def changed(case):
    table = copy.deepcopy(TABLE)
    section, _, key = case["key"].partition(".")
    if case.get("delete"):
        del (table[section] if key else table)[key or section]
    else:
        table[section][key] = case["value"]
    return table


def write(tmp_path, table):
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(table, sort_keys=False))
    return path


def test_committed_table_loads(rules):
    assert rules.template["height"] == pytest.approx(rules.template["tracks"] * rules.template["track"])
    assert rules["Cnt.f"] == 0.11


@pytest.mark.parametrize("group", sorted(FAULTS))
def test_refusals(tmp_path, group):
    for case in FAULTS[group]:
        print(f"{group}: {case['key']} -> {case.get('value', 'deleted')}")
        with pytest.raises(RuleError) as refused:
            rule_table.load(write(tmp_path, changed(case)))
        assert case["says"] in str(refused.value), f"{case['key']}: refused with '{refused.value}'"


def test_each_template_constraint_has_a_case():
    named = {case["says"].strip("'") for case in FAULTS["template"]}
    assert {what for what, _, _ in rule_table.unmet(rule_table.load())} <= named


def test_guard_refuses_the_planted_spacing(tmp_path):
    # The spacing fault lowers Cnt.f to this value; the loader must refuse it.
    table = changed({"key": "rules.Cnt.f", "value": 0.09})
    with pytest.raises(RuleError, match=r"rules\.Cnt\.f = 0\.09 is below the kit's 0\.11"):
        rule_table.load(write(tmp_path, table))


def test_garbled_yaml():
    with pytest.raises(RuleError, match="garbled YAML"):
        rule_table.load(CASES / "garbled_table.yaml")


def test_missing_table(tmp_path):
    with pytest.raises(RuleError, match="can't be read"):
        rule_table.load(tmp_path / "absent.yaml")


def test_table_that_is_not_a_mapping(tmp_path):
    path = tmp_path / "template.yaml"
    path.write_text("- just\n- a list\n")
    with pytest.raises(RuleError, match="holds no sections"):
        rule_table.load(path)


def test_missing_kit_file(tmp_path):
    with pytest.raises(RuleError, match="can't be read"):
        rule_table.kit_rules(tmp_path / "absent.json")


def test_garbled_kit_file(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text('{"drc_rules": {"NW_b1": 1.8')
    with pytest.raises(RuleError, match="can't be read"):
        rule_table.kit_rules(path)


def test_kit_keys():
    assert rule_table.kit_key("NW.b1") == "NW_b1"
    assert rule_table.kit_key("M2.b") == "Mn_b"
    assert rule_table.kit_key("pSD.i1") == "pSD_i1"
    kit = rule_table.kit_rules()
    compared = [key for key in rule_table.RULES + rule_table.AREAS + rule_table.MAXIMA if rule_table.kit_key(key) in kit]
    print(f"{len(compared)} table rules are compared with the kit's file")
    assert "Cnt_f" in kit and "Gat_b" in kit

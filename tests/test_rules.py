"""Latch-up and wide-line spacing rules on small layouts"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


rules = module("layout/rules.py", "rules")
cases = module("tests/cases/rule_cases.py", "rule_cases")


@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_case_gives_its_violations_and_no_others(name, tmp_path):
    _shapes, rule, expected = cases.CASES[name]
    print(f"rules: case {name}, {rule}")
    _top, found = rules.check(cases.write(name, tmp_path))
    counts = {found_rule: len(rules.places(result)) for found_rule, result in found.items()}
    assert counts[rule] == expected
    assert sum(counts.values()) == expected


def test_command_prints_figures(tmp_path, capsys):
    clean = cases.write("m1_wide_clear", tmp_path)
    assert rules.main([str(clean)]) == 0
    assert "m1_e_violations = 0" in capsys.readouterr().out
    dirty = cases.write("lub_far", tmp_path)
    assert rules.main([str(dirty)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_violations = 1" in out and "spacing_violations = 0" in out and "\nviolations = 1" in out
    spaced = cases.write("m3_wide_close", tmp_path)
    assert rules.main([str(spaced)]) == 0
    assert "spacing_violations = 1" in capsys.readouterr().out
    assert rules.main([str(spaced), "--strict"]) == 1
    assert rules.main([str(clean), "--strict"]) == 0


def test_missing_or_garbled_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    assert rules.main([str(garbled)]) == 2
    with pytest.raises(rules.RuleError):
        rules.check(cases.write("lub_far", tmp_path), top="nokit_cell")

"""Tests of the kit-rule measurement on small layouts with known answers"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from kit_rule_cases import write_cases  # noqa: E402
from layout import kit_rules  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("kit_rules"))


def figure(cases, name, key):
    figures, broken = kit_rules.measure(cases[name])
    return figures[key][0], broken


def test_a_clean_layout_holds(cases):
    figures, broken = kit_rules.measure(cases["pass"])
    assert broken == []
    assert figures["LU.b worst tie distance"][0] == pytest.approx(12, abs=0.01)
    assert figures["Metal1 wide least space"][0] == pytest.approx(0.25, abs=1e-6)
    assert figures["Metal2-5 wide least space"][0] == pytest.approx(0.30, abs=1e-6)


def test_lu_b_broken_by_five_um(cases):
    distance, broken = figure(cases, "lu_b_far", "LU.b worst tie distance")
    assert distance == pytest.approx(25, abs=0.01)
    assert broken == ["LU.b"]


@pytest.mark.parametrize("name, key, gap", [
    ("metal1_close", "Metal1 wide least space", 0.20),
    ("metal3_close", "Metal2-5 wide least space", 0.20),
    ("very_wide_close", "Metal1-5 very wide least space", 0.5),
    ("topmetal2_close", "TopMetal2 wide least space", 4.0),
])
def test_each_wide_rule_broken_by_a_known_gap(cases, name, key, gap):
    least, broken = figure(cases, name, key)
    assert least == pytest.approx(gap, abs=1e-6)
    assert key.removesuffix(" least space") in broken


@pytest.mark.parametrize("name", ["two_gaps_wide_first", "two_gaps_narrow_first"])
def test_the_least_of_two_gaps_in_both_orders(cases, name):
    least, broken = figure(cases, name, "Metal1 wide least space")
    assert least == pytest.approx(0.15, abs=1e-6)
    assert broken == ["Metal1 wide"]


def test_a_run_under_one_um_is_not_held_to_the_wide_rule(cases):
    least, broken = figure(cases, "short_run", "Metal1 wide least space")
    assert least is None
    assert broken == []


def test_a_line_of_exactly_the_width_is_not_wide(cases):
    least, broken = figure(cases, "narrow_lines", "Metal1 wide least space")
    assert least is None
    assert broken == []


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(kit_rules.RuleError):
        kit_rules.measure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(kit_rules.RuleError):
        kit_rules.measure(garbled)
    assert kit_rules.main([str(garbled)]) == 2


def test_main_fails_on_a_broken_rule(cases, capsys):
    assert kit_rules.main([str(cases["metal1_close"])]) == 1
    assert "broken: Metal1 wide" in capsys.readouterr().out
    assert kit_rules.main([str(cases["pass"])]) == 0

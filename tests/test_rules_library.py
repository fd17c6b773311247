"""The rule table and the cell registry: consistency and clear errors on bad input."""
import subprocess
import sys

import pytest

from nesttile import library, rules


def test_rule_table_consistent():
    rules.check()                       # raises RuleError when inconsistent


def test_every_entry_tagged():
    for key, (value, tag) in rules.TABLE.items():
        assert isinstance(value, int), key
        assert tag and (tag.startswith("tmpl.") or "." in tag or "/" in tag), (key, tag)


def test_template_numbers():
    assert rules.R("row", "height") == 2380 == 7 * rules.R("track", "pitch_y")
    assert rules.R("row", "site") == 460
    assert rules.R("rail", "m1_width") == 480


def test_missing_rule_names_itself():
    with pytest.raises(rules.RuleError, match="no entry .'poly', 'nonsense'."):
        rules.R("poly", "nonsense")


def test_inconsistent_table_is_caught(monkeypatch):
    monkeypatch.setitem(rules.TABLE, ("pc", "row1_y0"), (700, "tmpl.pc"))
    with pytest.raises(rules.RuleError, match="licon.14"):
        rules.check()


def test_unknown_cell_clear_error():
    with pytest.raises(library.UnknownCell, match="unknown cell 'nand9_1'"):
        library.cell("nand9_1")
    r = subprocess.run([sys.executable, "-m", "nesttile.flow", "drc", "nand9_1"],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "unknown cell 'nand9_1'" in r.stderr and "Traceback" not in r.stderr


def test_legal_vectors_are_complementary():
    for name in library.names():
        c = library.cell(name)
        for v in library.legal_vectors(name):
            for a, b in c["pairs"]:
                if a in v:
                    assert v[a] + v[b] == 1

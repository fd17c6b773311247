"""The ledger of figures not yet met (FIGURES.md), the no-skip rule, and the
release refusal."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from nesttile import ledger, library, release

ROOT = library.ROOT
TESTS = os.path.join(ROOT, "tests")
# the words are assembled so that this file does not match its own scan
_WORDS = ["sk" + "ip", "sk" + "ipif", "x" + "fail", "importor" + "skip"]
SKIP_RE = re.compile(r"\b(pytest\s*\.\s*(" + "|".join(_WORDS) + r")|mark\s*\.\s*(" + "|".join(_WORDS) + r"))\b")


def scan_skips(folder):
    """(file, line number, text) of every skip marker (the words in _WORDS) in folder/*.py."""
    hits = []
    for f in sorted(os.listdir(folder)):
        if f.endswith(".py"):
            for n, line in enumerate(open(os.path.join(folder, f)), 1):
                if SKIP_RE.search(line):
                    hits.append((f, n, line.strip()))
    return hits


def test_committed_ledger_is_well_formed():
    rows = ledger.read()
    assert all(r["id"] and r["measured"] and r["command"] for r in rows)
    text = ledger.render(rows)
    for r in rows:
        assert r["id"] in text


def test_no_skip_anywhere_in_tests():
    assert scan_skips(TESTS) == [] and scan_skips(ROOT) == []


def test_planted_skip_in_a_test_copy_is_found(tmp_path):
    src = open(os.path.join(TESTS, "test_rules_library.py")).read()
    planted = src.replace("\ndef test_", "\n@pytest.mark." + _WORDS[1] + "(True, reason='x')\ndef test_", 1)
    assert planted != src
    (tmp_path / "test_rules_library.py").write_text(planted)
    hits = scan_skips(str(tmp_path))
    assert len(hits) == 1 and hits[0][0] == "test_rules_library.py"


def test_a_skip_at_run_time_fails_the_session(tmp_path):
    """conftest.py turns a skip that reaches the run into a red session."""
    shutil.copy(os.path.join(ROOT, "conftest.py"), tmp_path / "conftest.py")
    (tmp_path / "tests").mkdir()
    shutil.copy(os.path.join(TESTS, "need.py"), tmp_path / "tests" / "need.py")
    (tmp_path / "tests" / "test_x.py").write_text(
        "import pytest\n\ndef test_a():\n    pytest." + _WORDS[0] + "('planted')\n\ndef test_b():\n    pass\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode != 0 and "test_a" in r.stdout and "were skipped" in r.stdout, r.stdout[-1500:]


def test_requires_marker_fails_naming_the_missing_tool(tmp_path):
    shutil.copy(os.path.join(ROOT, "conftest.py"), tmp_path / "conftest.py")
    (tmp_path / "tests").mkdir()
    shutil.copy(os.path.join(TESTS, "need.py"), tmp_path / "tests" / "need.py")
    (tmp_path / "tests" / "test_y.py").write_text(
        "from need import requires\n\n@requires('no_such_tool_xyz')\ndef test_a():\n    pass\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode != 0 and "required tool 'no_such_tool_xyz' is not on PATH" in r.stdout, r.stdout[-1500:]


ROW = "| a-b | what | <= 1 | 2 | `make x` | 2026-12-16 | 13 |\n"
HEAD = "# t\n\n| id | what | target | measured | command | date | issue |\n|---|---|---|---|---|---|---|\n"


@pytest.mark.parametrize("text,msg", [
    (HEAD + ROW + ROW, "duplicate id"),
    (HEAD + "| a | b | c |\n", "3 columns"),
    (HEAD + "| x | what | t |  | c | 2026-12-16 | 13 |\n", "empty field"),
    (HEAD + "| X Y | what | t | m | c | 2026-12-16 | 13 |\n", "kebab-case"),
    (HEAD + "| x | what | t | m | c | yesterday | 13 |\n", "YYYY-MM-DD"),
    ("# no table\n", "no table"),
    (HEAD.replace("measured", "value") + ROW, "header must be"),
])
def test_malformed_ledger_named(tmp_path, text, msg):
    p = tmp_path / "F.md"
    p.write_text(text)
    with pytest.raises(ledger.LedgerError, match=msg):
        ledger.read(str(p))
    assert ledger.main(["print", str(p)]) == 2


def test_missing_ledger_named(tmp_path):
    with pytest.raises(ledger.LedgerError, match="not found"):
        ledger.read(str(tmp_path / "nope.md"))


def test_release_refused_while_the_ledger_holds_rows(tmp_path):
    p = tmp_path / "F.md"
    p.write_text(HEAD + ROW)
    with pytest.raises(release.ReleaseError, match="refused.*1 row.*a-b"):
        release.release(str(tmp_path / "out"), str(p))
    assert not (tmp_path / "out").exists() or not os.listdir(tmp_path / "out")
    # the make target refuses before building anything, naming the rows
    r = subprocess.run(["make", "-s", "release", f"LEDGER={p}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "a-b" in r.stderr, r.stderr[-800:]


def test_release_refused_with_the_committed_ledger_while_it_has_rows():
    rows = ledger.read()
    r = subprocess.run([sys.executable, "-m", "nesttile.ledger", "release-check"], cwd=ROOT,
                       capture_output=True, text=True)
    if rows:
        assert r.returncode == 1 and all(x["id"] in r.stderr for x in rows)
    else:
        assert r.returncode == 0


def test_release_tarball_with_an_empty_ledger(tmp_path):
    """What a release holds once the ledger is empty (a copy of it, here)."""
    import tarfile
    p = tmp_path / "F.md"
    p.write_text(HEAD)
    tar, files = release.release(str(tmp_path / "out"), str(p), "9.9.9")
    assert os.path.basename(tar) == f"{library.LIB}-9.9.9.tar.gz"
    names = tarfile.open(tar).getnames()
    top = f"{library.LIB}-9.9.9"
    for n in library.names():
        d = library.cell(n)["function"]
        for ext in ("gds", "lef", "v", "cdl", "md"):
            assert f"{top}/cells/{d}/{n}.{ext}" in names, (n, ext)
    assert any(n.startswith(f"{top}/lib/") and n.endswith(".lib") for n in names)
    assert any(n.startswith(f"{top}/platform/") for n in names)
    assert any(n.startswith(f"{top}/macro/") and n.endswith(".gds") for n in names)
    man = tarfile.open(tar).extractfile(f"{top}/MANIFEST.sha256").read().decode().splitlines()
    assert len(man) == len(files) - 1 and all(re.match(r"^[0-9a-f]{64}  \S", l) for l in man)


def test_release_names_a_missing_input(tmp_path, monkeypatch):
    p = tmp_path / "F.md"
    p.write_text(HEAD)
    monkeypatch.setattr(release, "VERSION_FILE", str(tmp_path / "VERSION"))
    with pytest.raises(release.ReleaseError, match="VERSION is missing"):
        release.release(str(tmp_path / "out"), str(p))

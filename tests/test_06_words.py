"""Words (SPEC.md, Definitions: Words): no project file says that a person did the work.
The checkout has no finding; each phrase of tests/cases/words/flagged.txt is found as its
kind and words, each of clean.txt (the near misses: V*I, 1 us, MY, Web, the hand-written
schematics) is not; one phrase planted in one file of each kind, in a copy of the whole
checkout, is the only finding, named by file, line, words and kind; identifiers and
one-word strings are code, not prose."""
import shutil
import subprocess

import pytest
import yaml

from ucharge import words as W
from ucharge.kit import ROOT

CASES = ROOT / "tests" / "cases" / "words"


def _flagged():
    return [tuple(part.strip() for part in line.split(" | "))
            for line in (CASES / "flagged.txt").read_text().splitlines()]


def _clean():
    return (CASES / "clean.txt").read_text().splitlines()


def test_no_project_file_says_a_person_did_the_work():
    found, binary = W.findings()
    assert found == []
    assert binary and all(b.startswith("docs/img/") and b.endswith(".png") for b in binary), binary


def test_cases_cover_every_kind():
    assert {kind for kind, _, _ in _flagged()} == set(W.KINDS) and _clean()


@pytest.mark.parametrize("kind, phrase, word", _flagged(), ids=lambda x: x[:40])
def test_flagged_phrase_is_found(kind, phrase, word):
    assert W.scan(phrase, 7) == [(7, word, kind)]


@pytest.mark.parametrize("phrase", _clean())
def test_near_miss_passes(phrase):
    assert W.scan(phrase) == []


def _plants():
    return yaml.safe_load((CASES / "plants.yaml").read_text())


def _copy(files, dest):
    for rel in files:
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, dest / rel)


@pytest.mark.parametrize("plant", _plants(), ids=lambda p: f"{p['file']}-{p['words']}")
def test_one_planted_phrase_is_the_only_finding(rundir, plant):
    files = W.checkout_files()
    assert plant["file"] in files
    _copy(files, rundir)
    f = rundir / plant["file"]
    f.write_text(f.read_text() + plant["append"])
    line = len(f.read_text().splitlines())
    found, _ = W.findings(rundir, files)
    assert found == [f"{plant['file']}:{line}: {plant['words']!r} ({plant['kind']})"]


def _one_phrase():
    """A flagged phrase of the first person, as (finding's tail, phrase)."""
    kind, phrase, word = next(f for f in _flagged() if f[0] == "first person")
    return f"{word!r} ({kind})", phrase


def test_identifiers_and_one_word_strings_are_not_prose():
    # a Python dict of units and orientations, names in a comprehension and an f-string;
    # Ruby and Tcl names and substitutions inside strings; the same name in a document
    code = CASES / "code"
    assert W.findings(code, ["names.py", "names.rb", "names.tcl"]) == ([], [])
    name = (code / "names.md").read_text().split()[0]
    assert W.findings(code, ["names.md"])[0] == [f"names.md:1: {name!r} (first person)"]


def test_untracked_files_are_read_and_ignored_ones_not(rundir):
    tail, phrase = _one_phrase()
    subprocess.run(["git", "init", "-q", str(rundir)], check=True)
    (rundir / ".gitignore").write_text("build/\n")
    (rundir / "build").mkdir()
    for rel, text in {"a.md": "clean\n", "b.md": phrase, "build/c.md": phrase}.items():
        (rundir / rel).write_text(text)
    subprocess.run(["git", "add", "a.md", ".gitignore"], cwd=rundir, check=True)
    assert W.checkout_files(rundir) == [".gitignore", "a.md", "b.md"]
    assert W.findings(rundir)[0] == [f"b.md:1: {tail}"]


def test_binary_file_is_listed_not_read(rundir):
    _, phrase = _one_phrase()
    (rundir / "x.png").write_bytes(b"\x89PNG\r\n\x1a\n\0" + phrase.encode())
    (rundir / "y.dat").write_bytes(b"\xff\xfe" + phrase.encode())
    (rundir / "z.md").write_text(phrase)
    assert W.findings(rundir, ["x.png", "y.dat"]) == ([], ["x.png", "y.dat"])
    assert len(W.findings(rundir, ["z.md"])[0]) == 1


def test_no_checkout_an_empty_listing_or_a_missing_file_raises(rundir, tmp_path):
    with pytest.raises(W.WordsError, match="not a git repository"):
        W.checkout_files(tmp_path)          # outside any checkout
    subprocess.run(["git", "init", "-q", str(rundir)], check=True)
    with pytest.raises(W.WordsError, match="exit 0, no files"):
        W.checkout_files(rundir)            # a checkout of nothing
    with pytest.raises(W.WordsError, match="gone.md: listed but not found"):
        W.findings(rundir, ["gone.md"])


def test_only_the_planted_phrases_are_not_read():
    assert W.EXEMPT == ("tests/cases/words/",)
    held = sorted(f for f in W.checkout_files() if f.startswith(W.EXEMPT))
    assert held == ["tests/cases/words/clean.txt", "tests/cases/words/code/names.md",
                    "tests/cases/words/code/names.py", "tests/cases/words/code/names.rb",
                    "tests/cases/words/code/names.tcl", "tests/cases/words/flagged.txt",
                    "tests/cases/words/plants.yaml"]

import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SHUNT = re.compile(r"[rc]shunt", re.IGNORECASE)
FOLDERS = ("circuits", "benches", "model")
SUFFIXES = {".sp", ".cir", ".inc", ".py"}
FILES = ("Makefile", "signoff/cpll.toml", ".ci/run")


def project_files(root=ROOT):
    """Every SPICE and Python file under circuits, benches and model, and the files that pass options
    to a run."""
    files = [root / name for name in FILES]
    for folder in FOLDERS:
        files += sorted(path for path in (root / folder).rglob("*") if path.is_file() and path.suffix in SUFFIXES)
    return files


def shunts(paths, root=ROOT):
    """Every line that names rshunt or cshunt, as 'file:line: text'.

    A file that is missing or is not text fails, so that no deck is passed unread."""
    found = []
    for path in paths:
        text = Path(path).read_bytes().decode("utf-8")
        for number, line in enumerate(text.splitlines(), start=1):
            if SHUNT.search(line):
                found.append(f"{Path(path).relative_to(root)}:{number}: {line.strip()}")
    return found


# the project itself

def test_no_deck_or_option_sets_a_shunt():
    found = shunts(project_files())
    assert not found, "simulator shunts in the project:\n" + "\n".join(found)


def test_the_scan_reads_the_decks_and_their_writers():
    names = {path.relative_to(ROOT).as_posix() for path in project_files()}
    for name in ("benches/divider.sp", "benches/loop.sp", "benches/loop.py", "circuits/divider.sp",
                 "circuits/process.inc", "model/cpll/spice.py", "model/cpll/design.py", "Makefile",
                 "signoff/cpll.toml"):
        assert name in names
    assert not any(name.startswith(("tests/", "doc/")) for name in names)


# planted cases

def test_planted_shunts_are_named_by_line():
    found = shunts([CASES / "aids_planted.cir"], root=CASES)
    assert found == ["aids_planted.cir:7: .options rshunt=1e9", "aids_planted.cir:9: option CShunt = 1e-16"]


def test_clean_deck_passes():
    assert shunts([CASES / "aids_clean.cir"], root=CASES) == []


def test_only_project_folders_are_scanned(tmp_path):
    for name in (*FILES, "circuits/block.sp", "benches/bench.py", "model/cpll/deck.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "aids_clean.cir", tmp_path / name)
    for name in ("tests/cases/planted.cir", "doc/failures.rst", "build/runs/tt/loop.sp"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "aids_planted.cir", tmp_path / name)
    assert shunts(project_files(tmp_path), root=tmp_path) == []

    for name in ("circuits/block.inc", "benches/bench.py", "signoff/cpll.toml"):
        shutil.copy(CASES / "aids_planted.cir", tmp_path / name)
    found = shunts(project_files(tmp_path), root=tmp_path)
    assert sorted({line.split(":")[0] for line in found}) == ["benches/bench.py", "circuits/block.inc",
                                                               "signoff/cpll.toml"]
    assert len(found) == 6


# inputs that cannot be read

def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        shunts([tmp_path / "absent.sp"], root=tmp_path)
    with pytest.raises(OSError):
        shunts(project_files(tmp_path), root=tmp_path)


def test_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_bytes(b"* deck\n.options \xffrshunt=1e9\n")
    with pytest.raises(UnicodeDecodeError):
        shunts([path], root=tmp_path)

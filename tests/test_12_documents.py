# ------------------------------------------------------------------------------
# test_12_documents.py    documents stand alone in a clone
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DOCUMENTS = sorted((ROOT / "doc").iterdir())

# a run named by its letter: "run H", "runs A and B", "runs E to G"
RUN = re.compile(r"\b[Rr]uns? ([A-Z])(?: (and|to) ([A-Z]))?\b")


def named_runs(text):
    found = set()
    for first, joined, last in RUN.findall(text):
        if joined == "to":
            found.update(chr(code) for code in range(ord(first), ord(last) + 1))
        else:
            found.update(letter for letter in (first, last) if letter)
    return found


def described_runs():
    return set(re.findall(r"^Run ([A-Z]) is ", (ROOT / "doc" / "runs.rst").read_text(), re.MULTILINE))


def test_readme_lists_every_document():
    readme = (ROOT / "README.md").read_text()
    assert DOCUMENTS
    for path in DOCUMENTS:
        assert f"`doc/{path.name}`" in readme, path.name


@pytest.mark.parametrize("path", DOCUMENTS, ids=[path.name for path in DOCUMENTS])
def test_document_cites_no_file_outside_the_repository(path):
    text = path.read_text()
    assert "../" not in text
    assert not re.search(r"\b[\w-]+\.md\b", text)


@pytest.mark.parametrize("path", DOCUMENTS, ids=[path.name for path in DOCUMENTS])
def test_every_run_named_is_in_the_run_log(path):
    missing = named_runs(path.read_text()) - described_runs()
    assert not missing, f"{path.name} names runs that the run log does not describe: {sorted(missing)}"


def test_run_pattern_reads_pairs_and_ranges():
    assert named_runs("runs A and B, run H, runs E to G, the run log") == {"A", "B", "H", "E", "F", "G"}

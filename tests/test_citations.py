"""No file of the project cites a work item by number; it gives the reason or names a review row."""
from pathlib import Path
import re
import subprocess

import pytest

ROOT = Path(__file__).parent.parent
CITATION = re.compile(r"\b[Ii]ssues? ?#?\d|\b[Ii]tems? \d+\b")
# Liberty and SPEF bodies are numbers and names; this file plants citations in its own cases
SKIPPED = re.compile(r"^lib/|\.spef$|\.lib$|^tests/test_citations\.py$")


def project_files():
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    return [ROOT / name for name in listed if not SKIPPED.search(name) and (ROOT / name).is_file()]


def citations(paths):
    """[(path, line number, line)] of every line citing a work item by number."""
    if not paths:
        raise ValueError("no files to read")
    found = []
    for path in paths:
        try:
            text = Path(path).read_text()
        except UnicodeDecodeError:
            continue
        for number, line in enumerate(text.splitlines(), 1):
            if CITATION.search(line):
                found.append((path, number, line.strip()))
    return found


def test_no_project_file_cites_a_work_item():
    found = citations(project_files())
    assert not found, "\n".join(f"{path.relative_to(ROOT)}:{number}: {line}" for path, number, line in found)


@pytest.mark.parametrize("line", ["bound of issue 10: 10 ps", "see issues 3 and 4", "(item 6)", "Issue #12"])
def test_a_citation_is_found(tmp_path, line):
    path = tmp_path / "note.md"
    path.write_text(f"first line\n{line}\n")
    assert citations([path]) == [(path, 2, line)]


@pytest.mark.parametrize("line", ["design review I10-7", "tissue 3", "an issue of the reader", "items to search"])
def test_a_row_name_or_plain_word_is_no_citation(tmp_path, line):
    path = tmp_path / "note.md"
    path.write_text(line + "\n")
    assert citations([path]) == []


def test_no_files_fails():
    with pytest.raises(ValueError, match="no files"):
        citations([])

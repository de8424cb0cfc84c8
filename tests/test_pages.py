import subprocess

import pytest

from santile.measure import pages


def test_table_by_hand():
    text = pages.table(["Point", "Rout"], [["tt", 674], ["ss_cold", 327.2]])
    assert text == ("=======  =====\n"
                    "Point    Rout\n"
                    "=======  =====\n"
                    "tt       674\n"
                    "ss_cold  327.2\n"
                    "=======  =====\n")


@pytest.mark.parametrize("row", [["tt"], ["tt", 1, 2]])
def test_table_row_of_the_wrong_length_fails(row):
    with pytest.raises(ValueError, match="cells under 2 headings"):
        pages.table(["Point", "Rout"], [row])


def test_literal_block():
    assert pages.literal("a\nb") == "::\n\n    a\n    b\n"


@pytest.fixture
def repository(tmp_path):
    def run(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    run("init", "-q")
    run("config", "user.email", "ci@example.invalid")
    run("config", "user.name", "ci")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "page.rst").write_text("page\n")
    (tmp_path / "script.py").write_text("x = 1\n")
    run("add", ".")
    run("commit", "-qm", "start")
    return tmp_path


def head(root):
    return pages.git("rev-parse", "--short", "HEAD", root=root)


def test_clean_tree_names_the_commit(repository):
    assert pages.revision("doc/page.rst", repository) == f"commit {head(repository)}"


def test_page_itself_and_untracked_files_do_not_count(repository):
    (repository / "doc" / "page.rst").write_text("page, written again\n")
    (repository / "scratch.txt").write_text("scratch\n")
    assert pages.revision("doc/page.rst", repository) == f"commit {head(repository)}"


def test_changed_source_names_the_working_tree(repository):
    (repository / "script.py").write_text("x = 2\n")
    assert pages.revision("doc/page.rst", repository) == \
        f"the working tree on top of commit {head(repository)}"


def test_outside_a_repository_fails(tmp_path):
    with pytest.raises(SystemExit, match="git rev-parse"):
        pages.revision("doc/page.rst", tmp_path)

"""Project settings"""

import os
import subprocess

import pytest

from pilot_skew import cli, project, report
from pilot_skew.project import read_json


def test_source_revision_names_the_project_from_another_folder(tmp_path, monkeypatch):
    head = subprocess.run(["git", "-C", str(project.ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    monkeypatch.chdir(tmp_path)
    revision = project.source_revision()
    print(f"  from {os.getcwd()}: {revision}")
    assert revision.split()[0] == head


def test_source_revision_of_a_folder_outside_git(tmp_path):
    revision = project.source_revision(tmp_path)
    print(f"  {tmp_path}: {revision}")
    assert revision == "unknown revision"


def test_cell_list_has_one_home():
    print(f"  cells {project.CELLS}")
    assert cli.CELLS is project.CELLS
    assert report.CELLS is project.CELLS
    assert set(project.CELLS) >= {"nand3_1", "nor2_1", "a21oi_1", "mux2_1", "xor2_1"}


class Refused(Exception):
    pass


def test_read_json_reads_a_file_and_refuses_a_missing_or_garbled_one(tmp_path):
    path = tmp_path / "data.json"
    path.write_text('{"a": [1, 2]}')
    assert read_json(path, Refused) == {"a": [1, 2]}

    # a missing file names the step that writes it
    with pytest.raises(Refused, match=r"other.json missing: run make x$") as missing:
        read_json(tmp_path / "other.json", Refused, "run make x")
    path.write_text('{"a": [1, ')
    with pytest.raises(Refused, match="not readable JSON") as garbled:
        read_json(path, Refused)
    print(f"  {missing.value}\n  {garbled.value}")


# Release runs

GIT = ["git", "-c", "user.name=pilot-skew tests", "-c", "user.email=tests@pilot-skew.invalid",
       "-c", "commit.gpgsign=false", "-c", "init.defaultBranch=main"]
ODD_NAMES = ("with space.txt", "arrow -> name.txt", "new\nline.txt", 'quote".txt', "tab\tname.txt", "ümlaut.txt")


def git(root, *arguments):
    return subprocess.run(GIT + ["-C", str(root), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


@pytest.fixture
def repository(tmp_path):
    """A git repository with tracked files of a plain name and of odd ones."""
    root = tmp_path / "repository"
    (root / "folder").mkdir(parents=True)
    for name in ("plain.txt", "folder/result.json") + ODD_NAMES:
        (root / name).write_text("one\n")
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "Start the stand-in project")
    return root


def test_changed_files_reads_odd_names(repository):
    assert project.changed_files(Refused, repository) == []

    # every odd name comes back whole, and an untracked file is no change
    for name in ODD_NAMES:
        (repository / name).write_text("two\n")
    (repository / "untracked.txt").write_text("one\n")
    changed = project.changed_files(Refused, repository)
    print(f"  edited: {changed}")
    assert changed == sorted(ODD_NAMES)


def test_changed_files_names_both_sides_of_a_rename_and_a_deleted_file(repository):
    git(repository, "mv", "plain.txt", "renamed -> plain.txt")
    (repository / "with space.txt").unlink()
    changed = project.changed_files(Refused, repository)
    print(f"  renamed and deleted: {changed}")
    assert changed == sorted(["plain.txt", "renamed -> plain.txt", "with space.txt"])


def test_changed_files_outside_git_fails(tmp_path):
    with pytest.raises(Refused, match="cannot read the work tree's state with git") as error:
        project.changed_files(Refused, tmp_path)
    print(f"  {str(error.value)[:120]}")


def test_clean_revision_allows_the_result_files_only(repository):
    head = git(repository, "rev-parse", "--short", "HEAD")
    result = repository / "folder" / "result.json"
    result.write_text("two\n")
    assert project.clean_revision([result], Refused, repository) == head

    # a changed file outside the allowed ones stops it, named
    (repository / "arrow -> name.txt").write_text("two\n")
    with pytest.raises(Refused) as error:
        project.clean_revision([result], Refused, repository)
    print(f"  {error.value}")
    assert "arrow -> name.txt" in str(error.value) and "result.json" not in str(error.value)


def fake_ngspice(folder, text):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{text}'\n")
    script.chmod(0o755)


def test_ngspice_version_reads_the_banner(tmp_path, monkeypatch):
    found = project.ngspice_version(Refused)
    print(f"  installed: {found!r}")
    assert found.startswith("ngspice-")

    # a banner of stars around the version line
    fake_ngspice(tmp_path, "******\\n** ngspice-45 : Circuit level simulation program\\n******\\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert project.ngspice_version(Refused) == "ngspice-45 : Circuit level simulation program"


@pytest.mark.parametrize("case, message", [("no version line", "printed no version line"),
                                           ("no ngspice", "cannot run ngspice -v")])
def test_ngspice_version_without_a_version_fails(tmp_path, monkeypatch, case, message):
    if case == "no version line":
        fake_ngspice(tmp_path, "** Circuit level simulation program\\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Refused, match=message) as error:
        project.ngspice_version(Refused)
    print(f"  {case}: {error.value}")

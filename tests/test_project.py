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

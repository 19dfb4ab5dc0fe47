"""Project settings"""

import os
import subprocess

from pilot_skew import cli, project, report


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

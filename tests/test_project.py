import os
import shutil
from pathlib import Path

import pytest

from isthmus_slice.studies.project import ProjectError, linked_project

ENTRIES = ("lef", "build/gds", "signoff/isthmus.limits.toml")
CONFIG = Path("signoff/isthmus.toml")


def tree(root):
    for entry in ENTRIES:
        path = root / entry
        path.parent.mkdir(parents=True, exist_ok=True)
        if path.suffix:
            path.write_text("")
        else:
            path.mkdir()
    return root


def test_links_are_relative_and_resolve(tmp_path):
    root = tree(tmp_path / "tree")
    project = linked_project(root, root / "build" / "study" / "project", ENTRIES, CONFIG, "[library]\n")
    for entry in ENTRIES:
        link = project / entry
        assert link.is_symlink()
        assert not os.path.isabs(os.readlink(link))
        assert link.resolve() == (root / entry).resolve()
    assert (project / CONFIG).read_text() == "[library]\n"
    assert not (project / CONFIG).is_symlink()
    assert (project / "build").is_dir()


def test_a_copy_of_the_tree_links_into_the_copy(tmp_path):
    root = tree(tmp_path / "tree")
    linked_project(root, root / "build" / "study" / "project", ENTRIES, CONFIG, "")
    copy = tmp_path / "copy"
    shutil.copytree(root, copy, symlinks=True)
    for entry in ENTRIES:
        assert (copy / "build" / "study" / "project" / entry).resolve() == (copy / entry).resolve()


def test_a_missing_entry_fails(tmp_path):
    root = tree(tmp_path / "tree")
    shutil.rmtree(root / "build" / "gds")
    with pytest.raises(ProjectError, match="build/gds does not exist"):
        linked_project(root, tmp_path / "project", ENTRIES, CONFIG, "")


def test_a_second_call_empties_the_folder_first(tmp_path):
    root = tree(tmp_path / "tree")
    project = tmp_path / "project"
    linked_project(root, project, ENTRIES, CONFIG, "first\n")
    (project / "build" / "extracted").mkdir()
    (project / "stale.log").write_text("")
    linked_project(root, project, ENTRIES[:1], CONFIG, "second\n")
    assert not (project / "stale.log").exists()
    assert not (project / "build" / "extracted").exists()
    assert not (project / "build" / "gds").exists()
    assert (project / "lef").is_symlink()
    assert (project / CONFIG).read_text() == "second\n"

"""A project folder of our own for a signoff step, linked to the layouts and views of the tree."""

import os
import shutil
from pathlib import Path


class ProjectError(RuntimeError):
    pass


def linked_project(root, project, entries, configuration, text):
    """Empties the folder project, links each entry of root at the same path under it and writes text
    as its configuration at the path configuration. signoff writes build/ under the folder it runs in,
    so a run there leaves the tree's own build/ alone."""
    root = Path(root).resolve()
    project = Path(project)
    shutil.rmtree(project, ignore_errors=True)
    (project / "build").mkdir(parents=True)
    for entry in entries:
        target = root / entry
        if not target.exists():
            raise ProjectError(f"{target} does not exist")
        link = project / entry
        link.parent.mkdir(parents=True, exist_ok=True)
        # Relative links, so that a copy of the project points into its own tree
        link.symlink_to(os.path.relpath(target, link.parent.resolve()))
    settings = project / configuration
    settings.parent.mkdir(parents=True, exist_ok=True)
    settings.write_text(text)
    return project

"""Project root."""

from pathlib import Path


def find_root(start: Path) -> Path:
    """The nearest folder at or above start that holds the project's pyproject.toml and cells/."""
    for folder in (start, *start.parents):
        if (folder / "pyproject.toml").is_file() and (folder / "cells").is_dir():
            return folder
    raise FileNotFoundError(f"no project root (pyproject.toml beside cells/) at or above {start}")


ROOT = find_root(Path(__file__).resolve().parent)

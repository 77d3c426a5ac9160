"""bijou: a dense standard-cell library for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class FolderError(Exception):
    """An output folder or file cannot be made."""


def make_folder(path):
    """Makes the folder `path` and its parents, and returns it."""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as problem:
        blocker = next((place for place in (path, *path.parents) if place.exists() and not place.is_dir()), None)
        reason = f"{blocker} is a file" if blocker else problem.strerror
        raise FolderError(f"cannot make the folder {path}: {reason}") from None
    return path


def write_file(path, text):
    """Writes text to the file `path`, making its folder, and returns the path."""
    path = Path(path)
    make_folder(path.parent)
    try:
        path.write_text(text)
    except OSError as problem:
        raise FolderError(f"cannot write {path}: {problem.strerror}") from None
    return path

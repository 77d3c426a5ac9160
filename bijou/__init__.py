"""bijou: a dense standard-cell library for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class FolderError(Exception):
    """An output folder or file cannot be made."""


def blocker(path):
    """The file that stands at the folder `path` or at one of its parents, or None."""
    return next((place for place in (path, *path.parents) if place.exists() and not place.is_dir()), None)


def check_folder(path):
    """Stops where the folder `path` could not be made because a file stands in its way, and makes nothing."""
    path = Path(path)
    found = blocker(path)
    if found:
        raise FolderError(f"cannot make the folder {path}: {found} is a file")
    return path


def make_folder(path):
    """Makes the folder `path` and its parents, and returns it."""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as problem:
        found = blocker(path)
        reason = f"{found} is a file" if found else problem.strerror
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

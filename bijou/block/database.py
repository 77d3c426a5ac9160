"""Reads an OpenROAD database through the tool's own Python (bijou/block/odb_dump.py)."""

import json
import shutil
import subprocess
import tempfile
from pathlib import Path

DUMP = Path(__file__).resolve().parent / "odb_dump.py"
KEYS = ("design", "dbu", "die", "core", "rows", "tracks", "instances")


class DatabaseError(Exception):
    """A database is missing, cannot be read, or OpenROAD cannot run."""


def reason(output):
    """The line of a failed run that names its cause, ahead of a stack trace."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    for line in lines:
        if "what():" in line or line.startswith(("odb_dump:", "Error")):
            return line
    return lines[-1] if lines else "no output"


def read(path):
    """Rows, tracks and instances of the database at path, in database units."""
    path = Path(path)
    if not path.is_file():
        raise DatabaseError(f"database {path} is missing")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise DatabaseError("openroad is not installed")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "dump.json"
        result = subprocess.run([openroad, "-no_splash", "-python", "-exit", str(DUMP), str(path.resolve()), str(out)],
                                capture_output=True, text=True, cwd=folder)
        if result.returncode != 0 or not out.is_file():
            raise DatabaseError(f"openroad cannot read {path}: {reason(result.stdout + result.stderr)}")
        try:
            content = json.loads(out.read_text())
        except ValueError as problem:
            raise DatabaseError(f"the dump of {path} cannot be read: {problem}") from None
    missing = [key for key in KEYS if key not in content]
    if missing:
        raise DatabaseError(f"the dump of {path} lacks {', '.join(missing)}")
    return content

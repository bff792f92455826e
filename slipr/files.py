# ------------------------------------------------------------------------------
# slipr/files.py  Build folder checks and writes by rename
# ------------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


class FileError(RuntimeError):
    """A build folder that can't be made or written."""


def writable_folder(path, what="build folder"):
    """Refuse a folder that can't be made or written, making nothing."""
    path = Path(path)

    # Nearest part of the path that exists
    existing = path
    while not os.path.lexists(existing) and existing != existing.parent:
        existing = existing.parent

    if not existing.is_dir():
        if existing == path:
            raise FileError(f"{what} {path} is not a folder")
        raise FileError(f"{what} {path} can't be made, {existing} is not a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        if existing == path:
            raise FileError(f"{what} {path} is not writable")
        raise FileError(f"{what} {path} can't be made, {existing} is not writable")
    return path


def write_text(path, text):
    """Write a file through a temporary file beside it and a rename."""
    # A reader or an interruption sees the old file or the new one, never a part
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o666 & ~_umask())
        os.replace(temporary, path)
    except BaseException:
        if os.path.lexists(temporary):
            os.unlink(temporary)
        raise
    return path


def _umask():
    """Process umask, which mkstemp does not apply"""
    mask = os.umask(0)
    os.umask(mask)
    return mask

# ------------------------------------------------------------------------------
# tests/test_files.py  Build folder checks and writes by rename
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from slipr import files, liberty, tables

CASES  = Path(__file__).resolve().parent / "cases"
CELL   = "sg13g2_IOPadOut4mA"
CORNER = "tt_1p20V_3p30V_25C"
TABLE  = CASES / f"{CELL}_{CORNER}.json"


def leftovers(folder):
    """Temporary files of writes by rename"""
    return sorted(path.name for path in Path(folder).iterdir() if path.name.endswith(".tmp"))


# ==============================================================================
# Writes by rename
# ==============================================================================

def test_new_file_and_its_folders(tmp_path):
    path = files.write_text(tmp_path / "a" / "b" / "out.txt", "first\n")
    assert path.read_text() == "first\n"
    assert leftovers(path.parent) == []


def test_old_file_replaced(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("old\n")
    files.write_text(path, "new\n")
    assert path.read_text() == "new\n"
    assert leftovers(tmp_path) == []


def test_mode_follows_umask(tmp_path):
    mask = os.umask(0o027)
    try:
        path = files.write_text(tmp_path / "out.txt", "text\n")
    finally:
        os.umask(mask)
    assert path.stat().st_mode & 0o777 == 0o640


def test_interrupted_rename_keeps_old_file(tmp_path, monkeypatch):
    path = tmp_path / "out.txt"
    path.write_text("old\n")

    def interrupt(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(files.os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        files.write_text(path, "new\n")
    assert path.read_text() == "old\n"
    assert leftovers(tmp_path) == []


def test_failed_write_keeps_old_file(tmp_path, monkeypatch):
    path = tmp_path / "out.txt"
    path.write_text("old\n")

    def full(descriptor):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(files.os, "fsync", full)
    with pytest.raises(OSError, match="No space left"):
        files.write_text(path, "new\n")
    assert path.read_text() == "old\n"
    assert leftovers(tmp_path) == []


@pytest.mark.parametrize("text", [b"new\n", None], ids=["bytes", "none"])
def test_text_not_a_string_keeps_old_file(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text("old\n")
    with pytest.raises(TypeError):
        files.write_text(path, text)
    assert path.read_text() == "old\n"
    assert leftovers(tmp_path) == []


def test_interrupted_liberty_write_keeps_old_library(tmp_path, monkeypatch):
    data = tables.load(TABLE)
    path = liberty.write_library(data, tmp_path / f"{CELL}.lib")
    old = path.read_text()
    data["capacitance"]["c2p"]["rise_capacitance"] *= 2

    def interrupt(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(files.os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        liberty.write_library(data, path)
    assert path.read_text() == old
    assert leftovers(tmp_path) == []

    monkeypatch.undo()
    assert liberty.write_library(data, path).read_text() != old


# ==============================================================================
# Build folder
# ==============================================================================

def test_existing_folder_accepted(tmp_path):
    assert files.writable_folder(tmp_path) == tmp_path


def test_folder_to_make_accepted_and_not_made(tmp_path):
    build = tmp_path / "a" / "b"
    assert files.writable_folder(build) == build
    assert not (tmp_path / "a").exists()


def test_file_as_folder_refused(tmp_path):
    build = tmp_path / "build"
    build.write_text("")
    with pytest.raises(files.FileError) as error:
        files.writable_folder(build)
    assert str(error.value) == f"build folder {build} is not a folder"


def test_file_above_folder_refused(tmp_path):
    (tmp_path / "file").write_text("")
    build = tmp_path / "file" / "a" / "build"
    with pytest.raises(files.FileError) as error:
        files.writable_folder(build)
    assert str(error.value) == f"build folder {build} can't be made, {tmp_path / 'file'} is not a folder"


def test_dangling_link_above_folder_refused(tmp_path):
    (tmp_path / "link").symlink_to(tmp_path / "missing")
    build = tmp_path / "link" / "build"
    with pytest.raises(files.FileError, match="can't be made, .*link is not a folder"):
        files.writable_folder(build)


@pytest.mark.parametrize("existing", [True, False], ids=["existing", "to make"])
def test_unwritable_folder_refused(tmp_path, monkeypatch, existing):
    # Permission bits do not bind the superuser, so the access call answers no
    denied = set()
    monkeypatch.setattr(files.os, "access", lambda path, mode: Path(path) not in denied)
    build = tmp_path / "build"
    if existing:
        build.mkdir()
        denied.add(build)
        message = f"build folder {build} is not writable"
    else:
        denied.add(tmp_path)
        message = f"build folder {build} can't be made, {tmp_path} is not writable"
    with pytest.raises(files.FileError) as error:
        files.writable_folder(build)
    assert str(error.value) == message
    assert build.exists() == existing

# ------------------------------------------------------------------------------
# tests/conftest.py  Shared fixtures, stand-in ngspice and study loader
# ------------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parent.parent / "study"

# Stand-in ngspice, chosen log and status
FAKE_NGSPICE = """#!/bin/sh
cat "$SLIPR_FAKE_LOG"
exit "${SLIPR_FAKE_STATUS:-0}"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put a fake ngspice first on PATH; returns a setter for its log and status."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")

    def use(text, status=0):
        log = tmp_path / "chosen.log"
        log.write_text(text)
        monkeypatch.setenv("SLIPR_FAKE_LOG", str(log))
        monkeypatch.setenv("SLIPR_FAKE_STATUS", str(status))

    return use


def load_study(name):
    """A study script under study/, loaded as a module"""
    spec = importlib.util.spec_from_file_location(name, STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def study_script():
    return load_study

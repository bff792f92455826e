# ------------------------------------------------------------------------------
# tests/test_setup.py  Set-up script, one install a checkout
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-in interpreter of the checkout's environment, logging each call
FAKE_PYTHON = """#!/bin/sh
echo "$@" >> "$(dirname "$0")/../calls.txt"
"""


@pytest.fixture
def checkout(tmp_path):
    """A copy of the set-up script with stand-in tools and environment."""
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "setup", tmp_path / ".ci" / "setup")
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("ngspice", "sta", "yosys", "signoff"):
        (tools / tool).write_text("#!/bin/sh\n")
        (tools / tool).chmod(0o755)
    python = tmp_path / ".venv" / "bin" / "python3"
    python.parent.mkdir(parents=True)
    python.write_text(FAKE_PYTHON)
    python.chmod(0o755)
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    kit.mkdir(parents=True)
    return tmp_path


def _setup(checkout):
    env = dict(os.environ, PATH=f"{checkout / 'tools'}{os.pathsep}{os.environ['PATH']}",
               PDK_ROOT=str(checkout / "pdk"))
    return subprocess.run(["bash", str(checkout / ".ci" / "setup")], env=env,
                          capture_output=True, text=True, timeout=120)


def _installs(checkout):
    calls = checkout / ".venv" / "calls.txt"
    lines = calls.read_text().splitlines() if calls.exists() else []
    return [line for line in lines if "pip install" in line]


def test_second_call_installs_nothing(checkout):
    assert _setup(checkout).returncode == 0
    assert len(_installs(checkout)) == 1
    assert _setup(checkout).returncode == 0
    assert len(_installs(checkout)) == 1


def test_changed_project_file_installs_again(checkout):
    assert _setup(checkout).returncode == 0
    with open(checkout / "pyproject.toml", "a") as handle:
        handle.write("\n# changed\n")
    assert _setup(checkout).returncode == 0
    assert len(_installs(checkout)) == 2


def test_missing_kit_fails(checkout):
    shutil.rmtree(checkout / "pdk" / "ihp-sg13g2")
    result = _setup(checkout)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert _installs(checkout) == []

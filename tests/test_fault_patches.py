# ------------------------------------------------------------------------------
# tests/test_fault_patches.py  Planted faults apply to the current product
# ------------------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def faults():
    found = []
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found.append(pytest.param(fault, id=f"{config.stem}:{fault.get('name')}"))
    return found


def test_every_patch_under_faults_has_an_entry():
    named = {fault.values[0]["patch"] for fault in faults()}
    on_disk = {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}
    assert on_disk == named


@pytest.mark.parametrize("fault", faults())
def test_patch_says_it_is_a_test_bug(fault):
    text = (ROOT / fault["patch"]).read_text()
    assert text.startswith("Deliberate test bug")


@pytest.mark.parametrize("fault", faults())
def test_patch_applies_to_the_checkout(fault):
    # A product change under a patch's context leaves signoff with a fault it can't plant
    done = subprocess.run(["git", "apply", "--check", fault["patch"]], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

# ------------------------------------------------------------------------------
# tests/test_provenance.py  Commit and ngspice version of a study run
# ------------------------------------------------------------------------------

import re

import pytest

from slipr import provenance


def test_version_from_banner():
    assert provenance.ngspice_version("** ngspice-45 : Circuit level simulation program") == "45"


def test_banner_without_version_fails():
    with pytest.raises(provenance.ProvenanceError):
        provenance.ngspice_version("** circuit simulator\n")


def test_commit_is_a_short_hash():
    assert re.fullmatch(r"[0-9a-f]{7,40}", provenance.commit())


def test_failing_git_command_raises():
    with pytest.raises(provenance.ProvenanceError, match="exited with"):
        provenance.git("rev-parse", "--verify", "no-such-reference-here")

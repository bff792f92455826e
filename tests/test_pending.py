# ------------------------------------------------------------------------------
# tests/test_pending.py  Open items list, parsing and screening
# ------------------------------------------------------------------------------

import pytest

from slipr.checks import pending

LIST = """# comment
sg13g2_io:liberty:cell/corner/pins   tool: the views disagree

slipr:cell:sg13g2_IOPadOut30mA       not built yet
"""


def test_rows_skip_comments():
    rows = pending.rows(LIST)
    assert [key for key, _ in rows] == ["sg13g2_io:liberty:cell/corner/pins",
                                        "slipr:cell:sg13g2_IOPadOut30mA"]


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("slipr:cell:sg13g2_IOPadOut30mA\n")


def test_row_without_key_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("a row with no key\n")


@pytest.mark.parametrize("key", [
    "sg13g2_io:reference",
    "sg13g2_io:arcs:sg13g2_IOPadIn/tt/delay/pad-p2c/rise",
    "slipr:K1:tt_1p20V_3p30V_25C",
    "slipr:h1:ss_1p08V_3p00V_125C",
    "slipr:P1",
])
def test_accuracy_rows_found(key):
    assert pending.accuracy_rows([(key, "missed")]) == [(key, "missed")]


def test_part_rows_pass():
    assert pending.accuracy_rows(pending.rows(LIST)) == []


def test_main_fails_on_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LIST + "slipr:k1:tt   median missed\n")
    assert pending.main(path) == 1
    path.write_text(LIST)
    assert pending.main(path) == 0


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.main(tmp_path / "pending")

# ------------------------------------------------------------------------------
# tests/test_pending.py  Open items list, parsing and screening
# ------------------------------------------------------------------------------

import pytest

from slipr.checks import pending

LIST = """# comment
sg13g2_io:liberty:cell/corner/pins   tool: the views disagree

slipr:cell:sg13g2_IOPadOut30mA       not built yet
"""

NOT_BUILT = "not built yet; comes with its part"


@pytest.fixture
def checkout(tmp_path):
    """An empty checkout with its signoff folder."""
    (tmp_path / "signoff").mkdir()
    return tmp_path


def build(root, relative):
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")


# ==============================================================================
# Rows
# ==============================================================================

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


# ==============================================================================
# Gate words
# ==============================================================================

# Gate word, the file that builds it, a key holding it inside a part
GATES = [
    ("median",    "slipr/checks/kit_median.py",    "slipr:k-check:kit_median-per-class"),
    ("held-out",  "signoff/surrogate.toml",        "slipr:surrogate:held-out-in-ci"),
    ("held-out",  "signoff/surrogate.toml",        "slipr:surrogate:held_out_corners"),
    ("held-out",  "signoff/surrogate.toml",        "slipr:surrogate:HeldOut-scores"),
    ("holdout",   "slipr/checks/holdout.py",       "slipr:surrogate:holdout-scores"),
    ("off-grid",  "slipr/checks/holdout.py",       "slipr:grid:off-grid-points"),
    ("off-grid",  "slipr/checks/holdout.py",       "slipr:grid:scored_off_grid"),
    ("off-grid",  "slipr/checks/holdout.py",       "slipr:grid:OFFGRID-points"),
    ("unseen",    "signoff/surrogate.toml",        "slipr:surrogate:unseen-corners"),
    ("path",      "signoff/path.toml",             "slipr:sta:path-correlation"),
    ("dcalc",     "signoff/path.toml",             "slipr:sta:report_dcalc-pads"),
    ("k1",        "slipr/checks/kit_median.py",    "slipr:K1-typ"),
    ("h1",        "slipr/checks/holdout.py",       "slipr:h1-offgrid"),
    ("d1",        "slipr/checks/disable_delay.py", "slipr:arc:d1_second_method"),
    ("c1",        "slipr/checks/capacitance.py",   "slipr:pin:sg13g2_IOPadIn/C1.pad"),
    ("p1",        "slipr/checks/paths.py",         "slipr:sta:p1-ss"),
    ("p2",        "slipr/checks/paths.py",         "slipr:sta:P2_ff"),
    ("n1",        "slipr/checks/diode_bias.py",    "slipr:bias:N1-pgate"),
]
IDS = [key for _, _, key in GATES]


@pytest.mark.parametrize("word, builder, key", GATES, ids=IDS)
def test_gate_word_inside_a_part(word, builder, key):
    assert pending.gate_words(key)[word] == builder


@pytest.mark.parametrize("word, builder, key", GATES, ids=IDS)
def test_built_gate_fails(checkout, word, builder, key):
    build(checkout, builder)
    assert pending.accuracy_rows([(key, NOT_BUILT)], checkout) == [(key, NOT_BUILT)]
    assert builder in pending.problem(key, NOT_BUILT, checkout)


@pytest.mark.parametrize("word, builder, key", GATES, ids=IDS)
def test_gate_not_built_passes(checkout, word, builder, key):
    assert pending.accuracy_rows([(key, NOT_BUILT)], checkout) == []


@pytest.mark.parametrize("word, builder, key", GATES, ids=IDS)
def test_gate_not_built_without_reason_fails(checkout, word, builder, key):
    reason = "missed by 3.6 ps at 0.885 ns"
    assert pending.accuracy_rows([(key, reason)], checkout) == [(key, reason)]


@pytest.mark.parametrize("key", [
    "sg13g2_io:reference",
    "sg13g2_io:arcs:sg13g2_IOPadIn/tt/delay/pad-p2c/rise",
    "slipr:reference-tables",
    "slipr:table:ARCS",
])
def test_signoff_items_always_fail(checkout, key):
    assert pending.accuracy_rows([(key, NOT_BUILT)], checkout) == [(key, NOT_BUILT)]


@pytest.mark.parametrize("key", [
    "sg13g2_io:liberty:sg13g2_IOPadIn/tt_1p20V_3p30V_25C/pins",
    "slipr:pin:sg13g2_IOPadIn/p2c",
    "slipr:arc:pad-p2c",
    "slipr:arc:c2p_en",
    "slipr:cell:sg13g2_IOPadIn/h1x",
    "slipr:arc:three_state_disable",
])
def test_near_misses_hold_no_gate(checkout, key):
    assert pending.gate_words(key) == {}
    for builder in set(pending.CODES.values()) | {b for b in pending.WORDS.values() if b}:
        build(checkout, builder)
    assert pending.accuracy_rows([(key, "tool: the views disagree")], checkout) == []


# ==============================================================================
# Rows of a signoff item that the tool can't serve
# ==============================================================================

REFERENCE = ("tool: signoff's reference check answers N/A for the pads while the kit "
             "ships all five at typ_1p2V_3p3V_25C; K1 stands in")


@pytest.mark.parametrize("key", ["slipr:signoff:reference", "sg13g2_io:reference"])
def test_tool_row_naming_its_stand_in_passes(checkout, key):
    assert pending.accuracy_rows([(key, REFERENCE)], checkout) == []


@pytest.mark.parametrize("reason", [
    "tool: signoff's reference check answers N/A for the pads",
    "tool: the reference check answers N/A; K12 stands in",
    "the reference check answers N/A; K1 stands in",
], ids=["no stand-in", "another code", "not a tool row"])
def test_reference_row_without_tool_or_stand_in_fails(checkout, reason):
    key = "slipr:signoff:reference"
    assert pending.accuracy_rows([(key, reason)], checkout) == [(key, reason)]


@pytest.mark.parametrize("key", [
    "sg13g2_io:arcs:sg13g2_IOPadIn/tt/delay",
    "slipr:signoff:reference-median",
    "slipr:k1:tt",
    "slipr:h1:tt",
    "slipr:d1:sg13g2_IOPadTriOut16mA",
    "slipr:c1:pad",
    "slipr:path:ss",
])
def test_tool_row_holding_an_own_or_accuracy_gate_fails(checkout, key):
    for builder in set(pending.CODES.values()) | {b for b in pending.WORDS.values() if b}:
        build(checkout, builder)
    assert pending.accuracy_rows([(key, REFERENCE)], checkout) == [(key, REFERENCE)]


# ==============================================================================
# Arcs left out on N1
# ==============================================================================

@pytest.mark.parametrize("reason, admitted", [
    ("left out of the library: N1 forward bias 327 mV at 0.12 ns", True),
    ("left out of the library: N1 tt charge share 1.500e-01 %", True),
    ("left out of the library on N1 at 0.12 ns", False),
    ("left out of the library: N1 forward bias 0.327 V", False),
    ("left out of the library: H1 worst error +6.5 ps (+6.5 %)", True),
    ("left out of the library: H1 worst error 6.5 ps", False),
])
def test_left_out_row_states_its_figure(checkout, reason, admitted):
    key = "slipr:arc:sg13g2_IOPadInOut30mA/tt_1p20V_3p30V_25C/pad_to_p2c_combinational"
    assert (pending.accuracy_rows([(key, reason)], checkout) == []) == admitted


@pytest.mark.parametrize("key", [
    "slipr:arc:sg13g2_IOPadInOut30mA/pad_to_p2c_combinational",
    "slipr:arc:sg13g2_IOPadInOut30mA/nokit_1p20V_3p30V_25C/pad_to_p2c_combinational",
    "slipr:arc:sg13g2_IOPadInOut30mA/tt_1p20V_3p30V_25C/pad/p2c",
])
def test_left_out_row_names_cell_corner_and_arc(checkout, key):
    reason = "left out of the library: N1 forward bias 327 mV"
    assert pending.accuracy_rows([(key, reason)], checkout) == [(key, reason)]


def test_two_gates_in_either_order(checkout):
    build(checkout, "slipr/checks/paths.py")
    for key in ("slipr:sta:unseen-p1", "slipr:sta:p1-unseen"):
        assert pending.accuracy_rows([(key, NOT_BUILT)], checkout) == [(key, NOT_BUILT)]
    for key in ("slipr:sta:unseen-k1", "slipr:sta:k1-unseen"):
        assert pending.accuracy_rows([(key, NOT_BUILT)], checkout) == []


def test_part_rows_pass(checkout):
    assert pending.accuracy_rows(pending.rows(LIST), checkout) == []


# ==============================================================================
# Main
# ==============================================================================

def test_main_fails_on_accuracy_row(checkout):
    path = checkout / "signoff" / "pending"
    path.write_text(LIST + "slipr:k1:tt   median missed\n")
    assert pending.main(path) == 1
    path.write_text(LIST)
    assert pending.main(path) == 0


def test_main_fails_once_the_gate_is_built(checkout):
    path = checkout / "signoff" / "pending"
    path.write_text(LIST + "slipr:surrogate:held-out-in-ci   not built yet; CI scores it\n")
    assert pending.main(path) == 0
    build(checkout, "signoff/surrogate.toml")
    assert pending.main(path) == 1


def test_missing_list_fails(checkout):
    with pytest.raises(pending.PendingError):
        pending.main(checkout / "signoff" / "pending")


@pytest.mark.parametrize("text", [
    LIST + "slipr:cell:sg13g2_IOPadIn\n",
    LIST + "a row with no key\n",
], ids=["no reason", "no key"])
def test_garbled_list_fails(checkout, text):
    path = checkout / "signoff" / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.main(path)


@pytest.mark.parametrize("text", ["", "# comments only\n"], ids=["empty", "comments only"])
def test_list_with_nothing_open_passes(checkout, capsys, text):
    # The list is empty once every part is built, as a release needs
    path = checkout / "signoff" / "pending"
    path.write_text(text)
    assert pending.main(path) == 0
    assert "0 open rows" in capsys.readouterr().out


def test_binary_list_fails(checkout):
    path = checkout / "signoff" / "pending"
    path.write_bytes(b"slipr:cell:x \xff\xfe not built yet\n")
    with pytest.raises(pending.PendingError):
        pending.main(path)


def test_list_outside_signoff_folder_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LIST)
    with pytest.raises(pending.PendingError):
        pending.main(path)

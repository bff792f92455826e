# ------------------------------------------------------------------------------
# tests/test_markdown.py  Markdown tables of the run reports
# ------------------------------------------------------------------------------

from slipr import markdown


def test_columns_padded_to_the_widest_cell():
    text = markdown.table(["Cell", "Runs"], [["sg13g2_IOPadIn", 101], ["x", 7]])
    assert text.splitlines() == [
        "| Cell           | Runs |",
        "|----------------|------|",
        "| sg13g2_IOPadIn | 101  |",
        "| x              | 7    |",
    ]


def test_head_alone_when_there_is_no_row():
    assert markdown.table(["Corner", "Cell"], []) == "| Corner | Cell |\n|--------|------|"

# ------------------------------------------------------------------------------
# slipr/markdown.py  Markdown tables of the recorded run reports
# ------------------------------------------------------------------------------


def table(head, rows):
    """A Markdown table with each column padded to one width"""
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    return "\n".join([line(head), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
                     + [line(row) for row in rows])

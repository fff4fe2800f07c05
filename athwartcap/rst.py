class BlockError(ValueError):
    pass


def grid_table(header, rows):
    """An RST grid table. header is one row of cells, or a list of rows for a header of several
    lines."""
    headers = header if header and isinstance(header[0], (list, tuple)) else [header]
    cells = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) + 2 for column in zip(*headers, *cells)]
    rule = "+" + "+".join("-" * width for width in widths) + "+"

    def line(row):
        return "|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(row, widths)) + "|"
    lines = [rule] + [line(row) for row in headers] + [rule.replace("-", "=")]
    for row in cells:
        lines += [line(row), rule]
    return "\n".join(lines)


def replace_block(document, text, begin, end):
    """The document with the text between its begin and end comment lines replaced."""
    if document.count(begin) != 1 or document.count(end) != 1:
        raise BlockError(f"the report must hold exactly one '{begin}' and one '{end}' line")
    head, rest = document.split(begin, 1)
    if end not in rest:
        raise BlockError(f"'{end}' comes before '{begin}'")
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + text + "\n\n" + end + tail

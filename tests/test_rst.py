import pytest

from athwartcap import rst


def test_grid_table_widths_follow_the_longest_cell():
    text = rst.grid_table(["A", "Long header"], [["wide cell", "x"], ["y", "z"]])
    lines = text.splitlines()
    assert lines[0] == "+-----------+-------------+"
    assert lines[1] == "| A         | Long header |"
    assert lines[2] == "+===========+=============+"
    assert lines[3] == "| wide cell | x           |"
    assert len(lines) == 7


def test_grid_table_with_two_header_lines():
    lines = rst.grid_table([["S21 dB", "mu"], ["ngspice / model", ""]], [["1 / 2", "3"]]).splitlines()
    assert lines[1].startswith("| S21 dB ") and lines[2].startswith("| ngspice / model |")
    assert lines[3].startswith("+=")


def test_replace_block():
    text = rst.replace_block("head\n.. b\nold\n.. e\ntail", "new", ".. b", ".. e")
    assert text == "head\n.. b\n\nnew\n\n.. e\ntail"


@pytest.mark.parametrize("document", ["no markers", ".. b\n.. b\n.. e", ".. e\nold\n.. b"])
def test_block_must_be_there_once_and_in_order(document):
    with pytest.raises(rst.BlockError):
        rst.replace_block(document, "new", ".. b", ".. e")

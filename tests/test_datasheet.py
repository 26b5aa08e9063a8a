import pytest

from pumice.datasheet import markers, replace_between, write_section

BEGIN, END = markers("crossings")

PAGE = f"# Sheet\r\n\nBefore.\n\n## Crossings\n\n{BEGIN}\nold table\n{END}\n\nAfter, ünïcode.\n"


def test_replace_between_keeps_the_rest():
    replaced = replace_between(PAGE, "line one\n\n| a |", BEGIN, END)
    before, after = PAGE.split(BEGIN)[0], PAGE.split(END)[1]
    assert replaced == f"{before}{BEGIN}\nline one\n\n| a |\n{END}{after}"
    assert replace_between(replaced, "old table", BEGIN, END) == PAGE


def test_write_section_keeps_every_other_byte(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_bytes(PAGE.encode("utf-8"))
    write_section(path, "crossings", "new")
    data = path.read_bytes()
    head, tail = PAGE.encode("utf-8").split(BEGIN.encode())[0], PAGE.encode("utf-8").split(END.encode())[1]
    assert data.startswith(head + BEGIN.encode() + b"\nnew\n" + END.encode())
    assert data.endswith(END.encode() + tail)


@pytest.mark.parametrize("page", [
    "no markers at all\n",
    f"{BEGIN}\nonly the start\n",
    f"only the end\n{END}\n",
    f"{END}\nreversed\n{BEGIN}\n",
    f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n",
])
def test_replace_between_fails_without_one_pair_of_markers(page, tmp_path):
    with pytest.raises(ValueError):
        replace_between(page, "body", BEGIN, END)
    path = tmp_path / "sheet.md"
    path.write_text(page)
    with pytest.raises(ValueError):
        write_section(path, "crossings", "body")
    assert path.read_text() == page

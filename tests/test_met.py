from pathlib import Path

import pytest

from fusref import met

PENDING = """# rows not met yet
fusref:spec:area               the buffer is not laid out yet
fusref:spec:cdac8_*            the weight bench is not built yet
unbuilt:cell:refbuf            not drawn yet
"""


def write(folder, met_text, pending_text=PENDING):
    (folder / "met").write_text(met_text)
    (folder / "pending").write_text(pending_text)
    return str(folder / "met"), str(folder / "pending")


def test_met_row_in_pending_fails(tmp_path, capsys):
    paths = write(tmp_path, "# met\nfusref:spec:area\n")
    assert met.main(list(paths)) == 1
    assert "fusref:spec:area" in capsys.readouterr().err


def test_met_row_under_a_pending_wildcard_fails(tmp_path):
    paths = write(tmp_path, "fusref:spec:cdac8_inl\n")
    assert met.fallen_back(*paths) == [("fusref:spec:cdac8_inl", "fusref:spec:cdac8_*")]


def test_met_row_absent_from_pending_passes(tmp_path):
    paths = write(tmp_path, "fusref:spec:pd_current\nfusref:spec:cdac10_dnl\n")
    assert met.main(list(paths)) == 0


def test_empty_met_list_passes(tmp_path):
    assert met.main(list(write(tmp_path, "# nothing met yet\n"))) == 0


@pytest.mark.parametrize("missing", ["met", "pending"])
def test_missing_file_fails(tmp_path, capsys, missing):
    paths = write(tmp_path, "fusref:spec:area\n")
    (tmp_path / missing).unlink()
    assert met.main(list(paths)) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("met_text, pending_text", [
    ("fusref spec area\n", PENDING),
    ("fusref:spec:area the buffer\n", PENDING),
    ("area\n", PENDING),
    ("fusref:spec:pd_current\n", PENDING + "fusref:spec:ref_error\n"),
    ("fusref:spec:pd_current\n", PENDING + "ref_error  the bench is not built\n"),
])
def test_garbled_line_fails(tmp_path, capsys, met_text, pending_text):
    assert met.main(list(write(tmp_path, met_text, pending_text))) == 1
    assert "error" in capsys.readouterr().err


def test_wrong_argument_count_fails():
    assert met.main(["signoff/met"]) == 2


def test_project_lists_hold_no_met_row():
    root = Path(__file__).resolve().parent.parent
    assert met.main([str(root / "signoff" / "met"), str(root / "signoff" / "pending")]) == 0

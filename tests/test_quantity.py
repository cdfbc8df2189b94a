import pytest

from fusref import quantity


@pytest.mark.parametrize("text, value", [
    ("20p", 20e-12), ("20pF", 20e-12), ("0.81346f", 0.81346e-15), ("1e15", 1e15),
    ("2e-11", 2e-11), ("-3.5n", -3.5e-9), (".5u", 0.5e-6), ("2", 2.0), ("20f", 20e-15),
])
def test_values(text, value):
    assert quantity.parse(text) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["", "abc", "20q", "nan", "inf", "2.0.1", "p20", "20 p"])
def test_garbled_is_refused(text):
    assert quantity.parse(text) is None

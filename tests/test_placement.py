import pytest

from fusref.arrays import cdac, placement
from fusref.arrays.rules import ArrayError


@pytest.mark.parametrize("bits, rows, cols", [(8, 16, 16), (10, 32, 32)])
def test_unit_counts(bits, rows, cols):
    layout = placement.place(bits)
    assert (layout.rows, layout.cols) == (rows, cols)
    for k in range(bits):
        assert len(layout.units(f"b{k}")) == 2 ** k
    assert len(layout.units("bt")) == 1
    assert len(layout.grid) == 2 ** bits


@pytest.mark.parametrize("bits, dummies", [(8, 68), (10, 132)])
def test_dummy_ring(bits, dummies):
    layout = placement.place(bits)
    ring = cdac.ring(layout.rows, layout.cols)
    assert len(ring) == len(set(ring)) == dummies
    assert not set(ring) & set(layout.grid)
    # every dummy lies in the ring just outside the core
    for r, c in ring:
        assert r in (-1, layout.rows) or c in (-1, layout.cols)


def test_small_bits_at_the_ends_of_the_centre_columns():
    layout = placement.place(10)
    assert layout.units("b0") == [(0, 15)]
    assert layout.units("bt") == [(31, 16)]
    assert layout.units("b1") == [(0, 16), (31, 15)]
    assert layout.units("b2") == [(1, 15), (1, 16), (30, 15), (30, 16)]
    assert {r for r, c in layout.units("b5")} == set(range(8, 24))


@pytest.mark.parametrize("bits", [4, 5, 6, 7, 8, 9, 10])
def test_drawn_centroids_on_centre(bits):
    cell, layout = cdac.draw(bits)
    rows = [line.split() for line in cell.report[2:]]
    offsets = {net: (float(dx), float(dy)) for net, _, _, dx, dy in rows}
    end = (layout.rows - 1) * 3.48 / 2
    assert offsets.pop("b0") == (-3.75 / 2, pytest.approx(-end, rel=1e-6, abs=0))
    assert offsets.pop("bt") == (3.75 / 2, pytest.approx(end, rel=1e-6, abs=0))
    for net, (dx, dy) in offsets.items():
        assert (dx, dy) == (0, 0), net


def pair(offset_x, offset_y=0):
    """Two units of b1 about the centre (0, 0), the second moved by the offset in nm."""
    return {"b1": [(-1875, 0), (1875 + 2 * offset_x, 2 * offset_y)], "b0": [(5000, 5000)]}


def test_centroid_just_within_quarter_pitch_passes():
    offsets = placement.check_centroids(pair(937, 870), (0, 0), 3750, 3480)
    assert offsets["b1"] == (937, 870)


@pytest.mark.parametrize("dx, dy", [(938, 0), (-938, 0), (0, 871), (0, -871)])
def test_centroid_just_past_quarter_pitch_is_refused(dx, dy):
    with pytest.raises(ArrayError) as error:
        placement.check_centroids(pair(dx, dy), (0, 0), 3750, 3480)
    assert error.value.field == "placement"
    assert "b1" in str(error.value)


def test_single_units_are_not_held_to_the_centre():
    placement.check_centroids({"bt": [(9000, 9000)], "b1": [(-10, 0), (10, 0)]}, (0, 0), 3750, 3480)


def test_net_without_units_fails():
    with pytest.raises(ArrayError):
        placement.check_centroids({"b1": [(-10, 0), (10, 0)], "b2": []}, (0, 0), 3750, 3480)

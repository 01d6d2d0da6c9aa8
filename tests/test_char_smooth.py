# Smoothness of power tables in slew

import math

import pytest

from char import libread, smooth
from char.corners import corners
from char.smooth import SmoothError, rough
from iface_audit.cells import ROOT

SLEWS = [0.01, 0.03, 0.1, 0.3, 1.0]


def column(values):
    # A table of one load column
    return [[value] for value in values]


def test_smooth_table_passes():
    assert rough(column([47.4, 47.3, 56.0, 92.6, 233.5]), SLEWS, 0.0) is None


@pytest.mark.parametrize("first, second, wanted", [
    (10.0, 39.9, None), (10.0, 40.1, "times"), (39.9, 10.0, None), (40.1, 10.0, "times"),
], ids=["growing-under", "growing-past", "shrinking-under", "shrinking-past"])
def test_jump_just_past_the_factor(first, second, wanted):
    assert smooth.FACTOR == 4.0
    found = rough(column([first, second, second, second, second]), SLEWS, 0.0)
    assert (found is None) if wanted is None else wanted in found


@pytest.mark.parametrize("first, second, floor, wanted", [
    (0.5, -0.6, 1.0, None), (0.5, -1.1, 1.0, "change sign"), (-1.1, 0.5, 1.0, "change sign"),
    (0.2, 0.9, 1.0, None), (0.2, 1.1, 1.0, "times"),
], ids=["sign-under-floor", "sign-over-floor", "sign-over-floor-reversed", "jump-under-floor", "jump-over-floor"])
def test_floor_leaves_small_figures_alone(first, second, floor, wanted):
    found = rough(column([first, second, second, second, second]), SLEWS, floor)
    assert (found is None) if wanted is None else wanted in found


def test_erratic_rows_before_the_bench_fix_fail():
    # The isolation slice's A to X power from VDDH in pJ in the Liberty of commit e4711f3, before the bench's fix:
    # rise at the cross corner and fall at the fast corner
    cross = [[0.0513292, 0.0567905, 0.0348572, 0.0197743, -0.0351226],
             [0.0460955, 0.0465742, 0.04753, 0.0497961, 0.0515234],
             [0.0533923, 0.051686, 0.0517209, 0.0533733, 0.0556272],
             [0.0803542, 0.0785484, 0.0775543, 0.0767718, 0.0776626],
             [0.191888, 0.1874, 0.184521, 0.179192, 0.175078]]
    fast = [[0.110195, 0.112546, 0.0991877, 0.0818069, 0.0254618],
            [0.103722, 0.103069, 0.103136, 0.103411, 0.103474],
            [0.0977276, 0.117673, 0.114604, 0.100743, 0.0278941],
            [0.14766, 0.144185, 0.142331, 0.140066, 0.138994],
            [0.289809, 0.282891, 0.277943, 0.269791, 0.263224]]
    assert "change sign" in rough(cross, SLEWS, smooth.SHARE * 0.191888)
    assert "times" in rough(fast, SLEWS, smooth.SHARE * 0.289809)


@pytest.mark.parametrize("values, slews", [
    ([[1.0], [2.0]], SLEWS), ([[1.0, 2.0], [1.0], [1.0], [1.0], [1.0]], SLEWS), (column([1, 2, math.nan, 3, 4]), SLEWS),
    (column([1, 2, "3", 3, 4]), SLEWS), (column([1, 2, 3, 4, 5]), [0.01, 0.03, 0.03, 0.3, 1.0]),
    (column([1, 2, 3, 4, 5]), [0.0, 0.03, 0.1, 0.3, 1.0]),
], ids=["short", "ragged", "not-a-number", "text", "repeated-slew", "zero-slew"])
def test_garbled_table_fails(values, slews):
    with pytest.raises(SmoothError):
        rough(values, slews, 0.0)


def power_groups(pin):
    return [group for group in pin.all("internal_power")]


@pytest.mark.parametrize("corner", corners(), ids=[corner["name"] for corner in corners()])
def test_committed_power_tables_are_smooth(corner):
    library = libread.read(ROOT / "lib" / f"iface_{corner['name']}.lib")
    slews = libread.numbers(library.one("power_lut_template", "energy_5x5").complex["index_1"][0])
    checked = 0
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            groups = pin.all("internal_power")
            arcs = {}
            for group in groups:
                key = group.attributes.get("related_pin", "") + "/" + group.attributes.get("when", "")
                for edge in ("rise_power", "fall_power"):
                    table = group.one(edge)
                    values = libread.numbers([word for words in table.complex["values"] for word in words])
                    width = len(values) // len(slews)
                    arcs.setdefault(key, []).append([values[k * width:(k + 1) * width] for k in range(len(slews))])
            for key, tables in arcs.items():
                floor = smooth.SHARE * max(abs(value) for table in tables for row in table for value in row)
                for table in tables:
                    assert rough(table, slews, floor) is None, f"{cell.name} {pin.name} {key}"
                    checked += 1
    print(f"{corner['name']}: {checked} power tables smooth")
    assert checked > 0

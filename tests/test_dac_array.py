"""The unit order of the trim DAC's sink array balances every bit about the centre."""

import re
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

COUNTS = {"b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "rf": 3, "sk": 8}

# mean of x^2 and of y^2 less the core's, in tiles^2, that the order keeps
RESIDUALS = {
    "b4": (0, 0),
    "b3": (0, 0),
    "b2": (0, Fraction(-1, 2)),
    "b1": (0, 0),
    "b0": (-4, -4),
    "rf": (Fraction(2, 3), Fraction(2, 3)),
    "sk": (0, 0),
}


def read_map(name):
    text = (ROOT / "layout/trimdac.tcl").read_text()
    found = re.search(rf"^set {name} \{{\n(.*?)\n\}}", text, re.S | re.M)
    assert found, f"layout/trimdac.tcl sets no {name}"
    return [re.fullmatch(r"\s*\{(.*)\}\s*", line).group(1).split() for line in found.group(1).splitlines()]


def positions(rows):
    """Tile centres with the origin on the centre tile and y up."""
    height, width = len(rows), len(rows[0])
    assert all(len(row) == width for row in rows), "rows of unequal length"
    placed = {}
    for index, row in enumerate(rows):
        for column, entry in enumerate(row):
            placed.setdefault(entry, []).append((column - (width - 1) // 2, (height - 1) // 2 - index))
    return placed


def faults(rows):
    """Every way in which an order misses the counts, the ring, the centroids or the residuals."""
    found = []
    ring = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    if set(ring) != {"dm"}:
        found.append("the outer ring holds more than dummies")
    core = [row[1:-1] for row in rows[1:-1]]
    tiles = [tile for group in positions(core).values() for tile in group]
    mean_x2 = Fraction(sum(x * x for x, _ in tiles), len(tiles))
    mean_y2 = Fraction(sum(y * y for _, y in tiles), len(tiles))
    placed = positions(rows)
    for group, count in COUNTS.items():
        units = placed.get(group, [])
        if len(units) != count:
            found.append(f"{group} has {len(units)} units, not {count}")
            continue
        if sum(x for x, _ in units) or sum(y for _, y in units):
            found.append(f"{group} has its centroid off the centre")
        residual = (
            Fraction(sum(x * x for x, _ in units), count) - mean_x2,
            Fraction(sum(y * y for _, y in units), count) - mean_y2,
        )
        if residual != RESIDUALS[group]:
            found.append(f"{group} keeps {residual} of the quadratic gradient")
    return found


def test_unit_order_cancels_gradients():
    assert faults(read_map("unit_map")) == []


def test_lopsided_order_fails():
    rows = read_map("unit_map")
    core = sorted(entry for row in rows[1:-1] for entry in row[1:-1])
    width = len(rows[0]) - 2
    lopsided = [["dm"] * len(rows[0])]
    for start in range(0, len(core), width):
        lopsided.append(["dm"] + core[start:start + width] + ["dm"])
    lopsided.append(["dm"] * len(rows[0]))
    found = faults(lopsided)
    assert any("b4 has its centroid off the centre" == fault for fault in found)
    assert any(fault.startswith("b2 keeps") for fault in found)


@pytest.mark.parametrize("group", ["pd", "di", "rs", "cs"])
def test_source_order_is_point_symmetric(group):
    rows = read_map("source_map")
    units = positions(rows)[group]
    assert sorted(units) == sorted((-x, -y) for x, y in units)

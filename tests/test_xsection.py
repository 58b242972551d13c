import numpy as np
import pytest

from jiskin.wire.xsection import CASES, UM, Case, Conductor, case, conductors, graded, halved, mesh


@pytest.mark.parametrize("start, stop, seeds, smallest, growth, largest", [
    (0.0, 3.0, [], 0.1, 1.2, 10.0),
    (0.0, 1.26, [], 0.08, 1.2, 1.0),
    (-20.0, 20.0, [-2.0, 2.0], 0.08, 1.2, 1.0),
    (0.0, 10.0, [3.0], 0.05, 1.2, 1.0),
])
def test_graded_keeps_its_rules(start, stop, seeds, smallest, growth, largest):
    edges = graded(start, stop, seeds, smallest, growth, largest)
    cells = np.diff(edges)

    assert edges[0] == start and edges[-1] == pytest.approx(stop, abs=1e-12)
    assert np.all(cells > 0.0)
    assert cells.max() <= largest * (1.0 + 1e-9)

    # the cells that touch a seed
    for seed in (start, stop, *seeds):
        touching = cells[(edges[:-1] <= seed) & (edges[1:] >= seed)]
        assert touching.max() <= smallest * (1.0 + 1e-9), f"cell of {touching.max()} at seed {seed}"

    ratios = np.maximum(cells[1:] / cells[:-1], cells[:-1] / cells[1:])
    assert ratios.max() <= growth * (1.0 + 1e-9), f"neighbour ratio {ratios.max():.4f}"


def test_halved_quadruples_count_and_keeps_area():
    parts = [
        Conductor("signal", "signal", "met5", -2.0 * UM, 2.0 * UM, 5.0 * UM, 6.0 * UM, 3e7),
        Conductor("plane", "plane", "met3", -10.0 * UM, 10.0 * UM, 3.0 * UM, 4.0 * UM, 2.5e7),
    ]
    grid = mesh(parts, frequency=1e9, largest=2.0 * UM)
    finer = halved(grid)

    def areas(boxes, owner):
        x0, x1, y0, y1 = boxes.T
        return np.bincount(owner, weights=(x1 - x0) * (y1 - y0))

    assert finer.size == 4 * grid.size
    assert np.array_equal(np.bincount(finer.owner), 4 * np.bincount(grid.owner))
    assert areas(finer.boxes, finer.owner) == pytest.approx([4e-12, 20e-12], rel=1e-12)
    assert areas(grid.boxes, grid.owner) == pytest.approx([4e-12, 20e-12], rel=1e-12)


def test_unknown_case_fails():
    with pytest.raises(ValueError, match="unknown case 'm5w5'"):
        case("m5w5")


class Layer:
    def __init__(self, z, t):
        self.z, self.t = z * UM, t * UM

    def sigma(self, res, temp):
        return 3e7


class Stack:
    layers = {"met3": Layer(2.7861, 0.845), "met4": Layer(4.0211, 0.845), "met5": Layer(5.3711, 1.26)}

    def metal(self, name):
        return self.layers[name]


@pytest.mark.parametrize("signal, plane", [("met3", "met5"), ("met4", "met4")])
def test_plane_not_below_signal_fails(signal, plane):
    line = Case("upside", signal, 4.0 * UM, plane, 40.0 * UM)
    with pytest.raises(ValueError, match="does not lie below"):
        conductors(line, Stack(), "typ", 25.0)


def test_floating_layer_not_below_plane_fails():
    line = Case("upside", "met5", 1.6 * UM, "met3", 40.0 * UM, "met4", 40.0 * UM)
    with pytest.raises(ValueError, match="met4 does not lie below met3"):
        conductors(line, Stack(), "typ", 25.0)


# Cases as the architecture fixes them: signal, width, plane, plane width and floating layer.
# m5eddy's plane width and floating layer are chosen in code, so only their roles are fixed.
ARCHITECTURE = {
    "m5w4": ("met5", 4.0 * UM, ("met3",), 40.0 * UM, False),
    "m5eddy": ("met5", 1.6 * UM, ("met3", "met4"), None, True),
    "m4w16": ("met4", 1.6 * UM, ("met2",), 40.0 * UM, False),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_conductors_follow_the_table(name, wire_stack):
    line = case(name)
    parts = {part.role: part for part in conductors(line, wire_stack, "typ", 25.0)}

    # against the architecture
    assert name in ARCHITECTURE, f"{name} is not a case of the architecture"
    signal, width, planes, plane_width, floating = ARCHITECTURE[name]
    assert line.signal == signal
    assert line.width == pytest.approx(width, rel=1e-12)
    assert line.plane in planes
    if plane_width is not None:
        assert line.plane_width == pytest.approx(plane_width, rel=1e-12)
    assert (line.floating is not None) == floating

    # against the case table and the stack
    table = [("signal", line.signal, line.width), ("plane", line.plane, line.plane_width)]
    if line.floating:
        table.append(("floating", line.floating, line.floating_width))
    assert sorted(parts) == sorted(role for role, _, _ in table)
    for role, metal_name, table_width in table:
        part, metal = parts[role], wire_stack.metal(metal_name)
        assert part.metal == metal_name
        assert part.width == pytest.approx(table_width, rel=1e-12), role
        assert part.x0 + part.x1 == pytest.approx(0.0, abs=1e-18), f"{role} is not centred"
        assert (part.y0, part.thickness) == pytest.approx((metal.z, metal.t), rel=1e-12), role
        assert part.sigma == metal.sigma("typ", 25.0)

    # floating layer under the plane
    if line.floating:
        assert parts["floating"].y1 < parts["plane"].y0


def test_case_table_holds_the_architecture_cases():
    assert set(CASES) == set(ARCHITECTURE)


@pytest.mark.parametrize("name", sorted(CASES))
def test_halved_filaments_tile_their_parents(name, wire_stack):
    grid = mesh(conductors(case(name), wire_stack, "typ", 25.0))
    finer = halved(grid)
    parents = grid.boxes[:, None, :]
    children = finer.boxes.reshape(grid.size, 4, 4)

    # same owner and conductivity as the parent
    assert np.array_equal(finer.owner.reshape(-1, 4), np.repeat(grid.owner[:, None], 4, axis=1))
    assert np.array_equal(finer.sigma.reshape(-1, 4), np.repeat(grid.sigma[:, None], 4, axis=1))

    # inside the parent, with room
    x0, x1, y0, y1 = np.moveaxis(children, 2, 0)
    empty = (x1 <= x0) | (y1 <= y0)
    outside = (x0 < parents[..., 0]) | (x1 > parents[..., 1]) | (y0 < parents[..., 2]) | (y1 > parents[..., 3])
    assert not empty.any(), f"{empty.sum()} of {empty.size} quarters have no area"
    assert not outside.any(), f"{outside.sum()} of {outside.size} quarters leave their parent"

    # areas add up to the parent's
    area = (x1 - x0) * (y1 - y0)
    parent_area = (grid.boxes[:, 1] - grid.boxes[:, 0]) * (grid.boxes[:, 3] - grid.boxes[:, 2])
    assert area.sum(axis=1) == pytest.approx(parent_area, rel=1e-9)

    # no two quarters of a parent overlap
    for first in range(4):
        for second in range(first + 1, 4):
            wide = np.minimum(x1[:, first], x1[:, second]) - np.maximum(x0[:, first], x0[:, second])
            high = np.minimum(y1[:, first], y1[:, second]) - np.maximum(y0[:, first], y0[:, second])
            shared = np.clip(wide, 0.0, None) * np.clip(high, 0.0, None)
            assert shared.max() <= 1e-9 * parent_area.min(), f"quarters {first} and {second} overlap"

from dataclasses import dataclass, replace

import numpy as np

MU0 = 4e-7 * np.pi
UM = 1e-6

# Mesh rules of the filament solver
TOP_FREQUENCY = 40e9
SURFACE_SHARE = 1.0 / 6.0
GROWTH = 1.2
LARGEST = 1.0 * UM


@dataclass(frozen=True)
class Case:
    name: str
    signal: str
    width: float
    plane: str
    plane_width: float
    floating: str | None = None
    floating_width: float | None = None


CASES = {
    "m5w4": Case("m5w4", "met5", 4.0 * UM, "met3", 40.0 * UM),
    "m5eddy": Case("m5eddy", "met5", 1.6 * UM, "met3", 6.0 * UM, "met2", 40.0 * UM),
    "m4w16": Case("m4w16", "met4", 1.6 * UM, "met2", 40.0 * UM),
}


def case(name: str) -> Case:
    try:
        return CASES[name]
    except KeyError:
        raise ValueError(f"unknown case {name!r}; known: {', '.join(CASES)}") from None


@dataclass(frozen=True)
class Conductor:
    name: str
    role: str
    metal: str
    x0: float
    x1: float
    y0: float
    y1: float
    sigma: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def thickness(self) -> float:
        return self.y1 - self.y0


def skin_depth(sigma: float, frequency: float) -> float:
    return 1.0 / np.sqrt(np.pi * frequency * MU0 * sigma)


def conductors(line: Case, stack, res: str, temp: float, floating: bool = True) -> list[Conductor]:
    """Signal, plane and floating layer of a case, centred on x = 0, in metres."""
    parts = [("signal", "signal", line.signal, line.width), ("plane", "plane", line.plane, line.plane_width)]
    if floating and line.floating:
        parts.append(("floating", "floating", line.floating, line.floating_width))

    result = []
    for name, role, metal_name, width in parts:
        metal = stack.metal(metal_name)
        result.append(Conductor(name, role, metal_name, -width / 2.0, width / 2.0, metal.z, metal.z + metal.t,
                                metal.sigma(res, temp)))

    for lower, upper in zip(result[1:], result[:2]):
        if lower.y1 >= upper.y0:
            raise ValueError(f"case {line.name}: {lower.metal} does not lie below {upper.metal}")
    return result


def graded(start: float, stop: float, seeds, smallest: float, growth: float = GROWTH,
           largest: float = LARGEST) -> np.ndarray:
    """Cell edges on [start, stop] with an edge on every seed, smallest there, growing by at most growth.

    Between two neighbouring seeds the wanted size is a + ln(growth) times the distance to the nearer
    one, capped at largest, with a = smallest ln(growth)/(growth - 1) so that the first cell stays
    within smallest. Edges are laid evenly in the count of cells, the integral of dx over that size,
    so each cell spans at most one count and its size moves by at most a factor of growth.
    """
    if not stop > start or not smallest > 0.0 or not growth > 1.0 or not largest >= smallest:
        raise ValueError(f"bad grading: [{start}, {stop}], smallest {smallest}, growth {growth}, largest {largest}")
    seeds = np.array(sorted({start, stop, *(s for s in seeds if start < s < stop)}))
    slope = np.log(growth)
    base = smallest * slope / (growth - 1.0)

    edges = [start]
    for left, right in zip(seeds[:-1], seeds[1:]):
        x = np.linspace(left, right, 4001)
        size = np.minimum(largest, base + slope * np.minimum(x - left, right - x))
        count = np.concatenate([[0.0], np.cumsum(np.diff(x) * (1.0 / size[1:] + 1.0 / size[:-1]) / 2.0)])
        cells = max(1, int(np.ceil(count[-1] - 1e-9)))
        inner = np.interp(np.arange(1, cells) * count[-1] / cells, count, x)
        edges.extend(inner)
        edges.append(right)
    return np.array(edges)


@dataclass(frozen=True)
class Mesh:
    conductors: tuple
    boxes: np.ndarray
    owner: np.ndarray
    sigma: np.ndarray

    @property
    def size(self) -> int:
        return len(self.boxes)

    def count(self, index: int) -> int:
        return int(np.sum(self.owner == index))


def mesh(parts: list[Conductor], frequency: float = TOP_FREQUENCY, share: float = SURFACE_SHARE,
         growth: float = GROWTH, largest: float = LARGEST) -> Mesh:
    """Filaments of every conductor, graded toward each surface and toward the edges above.

    Plane and floating layer are also graded toward the x of every conductor edge above them, where
    the return and eddy currents crowd at high frequency.
    """
    boxes, owner, sigma = [], [], []
    for index, part in enumerate(parts):
        smallest = share * skin_depth(part.sigma, frequency)
        above = [p for p in parts if p.y0 >= part.y1]
        lateral = [part.x0, part.x1, *(x for p in above for x in (p.x0, p.x1))]
        xs = graded(part.x0, part.x1, lateral, smallest, growth, largest)
        ys = graded(part.y0, part.y1, [part.y0, part.y1], smallest, growth, largest)
        x0, y0 = np.meshgrid(xs[:-1], ys[:-1], indexing="ij")
        x1, y1 = np.meshgrid(xs[1:], ys[1:], indexing="ij")
        cells = np.stack([x0.ravel(), x1.ravel(), y0.ravel(), y1.ravel()], axis=1)
        boxes.append(cells)
        owner.append(np.full(len(cells), index))
        sigma.append(np.full(len(cells), part.sigma))
    return Mesh(tuple(parts), np.concatenate(boxes), np.concatenate(owner), np.concatenate(sigma))


def halved(grid: Mesh) -> Mesh:
    """Every filament cut in two along both axes."""
    x0, x1, y0, y1 = grid.boxes.T
    xm = (x0 + x1) / 2.0
    ym = (y0 + y1) / 2.0
    quarters = [
        np.stack([x0, xm, y0, ym], axis=1),
        np.stack([xm, x1, y0, ym], axis=1),
        np.stack([x0, xm, ym, y1], axis=1),
        np.stack([xm, x1, ym, y1], axis=1),
    ]
    boxes = np.stack(quarters, axis=1).reshape(-1, 4)
    return replace(grid, boxes=boxes, owner=np.repeat(grid.owner, 4), sigma=np.repeat(grid.sigma, 4))

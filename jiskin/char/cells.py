from dataclasses import dataclass, field

from jiskin.kit import LIBRARY


class CellMiss(ValueError):
    """A measured figure of a cell misses its own bound; the cell leaves the written library."""


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    side: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.related}_{self.output}"

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        if self.sense == "negative_unate":
            return "fall" if input_edge == "rise" else "rise"
        raise ValueError(f"arc {self.name}: sense {self.sense!r} has no single output edge")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple
    # Slowest output resistance expected, used only to size the simulation window. The deck checks
    # that the output has settled before each edge, so a low guess fails the run instead of skewing it.
    window_ohms: float

    @property
    def short(self) -> str:
        return self.name.removeprefix(f"{LIBRARY}__")


CELLS = {
    cell.name: cell
    for cell in (
        Cell(f"{LIBRARY}__inv_2", ("A",), "Y", "(!A)", (Arc("A", "Y", "negative_unate"),), 6000.0),
        Cell(f"{LIBRARY}__clkbuf_4", ("A",), "X", "(A)", (Arc("A", "X", "positive_unate"),), 3000.0),
    )
}


def cell(name: str) -> Cell:
    full = name if name.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{name}"
    try:
        return CELLS[full]
    except KeyError:
        raise ValueError(f"cell {name!r} is not characterised by jiskin yet") from None

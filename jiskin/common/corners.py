from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    kit_table: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "nom", "nom", "tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "high", "high", "ss_100C_1v60"),
    "ff": Corner("ff", "ff", 1.95, -40.0, "low", "low", "ff_n40C_1v95"),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None

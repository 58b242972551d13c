import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def top(self) -> Path:
        return self.root / self.name

    @property
    def combined(self) -> Path:
        return self.top / "libs.tech" / "combined"

    @property
    def cell_lef(self) -> Path:
        return self.top / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    @property
    def cell_spice(self) -> Path:
        """Schematic netlist of every cell, without parasitics."""
        return self.top / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    def cell_liberty(self, table: str) -> Path:
        path = self.top / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{table}.lib"
        if not path.is_file():
            raise KitError(f"kit Liberty missing: {path}")
        return path

    def model_files(self, process: str, res: str, cap: str) -> list[Path]:
        # Name the model files one by one: the .lib entry point loads every legacy model and costs
        # about 4.5 s per ngspice process against 0.4 s for these.
        continuous = self.combined / "continuous"
        files = [
            continuous / f"parameters_fet_{process}.spice",
            continuous / f"parameters_res_{res}.spice",
            continuous / f"parameters_cap_{cap}.spice",
            continuous / "models_global.spice",
            continuous / "models_fet.spice",
        ]
        for path in files:
            if not path.is_file():
                raise KitError(f"model file missing: {path}")
        return files


def open_kit(name: str = KIT, root: str | None = None) -> Kit:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; jiskin reads {KIT} only")
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Kit(Path(root), name)
    if not kit.top.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={root}")
    return kit


def cell_area(lef: Path, cell: str) -> float:
    """Area in um2 from the SIZE line of the cell's MACRO."""
    if not lef.is_file():
        raise KitError(f"cell LEF missing: {lef}")
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line.strip())
            if not match:
                raise KitError(f"unreadable SIZE line for {cell} in {lef}: {line.strip()}")
            return float(match.group(1)) * float(match.group(2))
        elif inside and words[:2] == ["END", cell]:
            break
    raise KitError(f"no SIZE for {cell} in {lef}")

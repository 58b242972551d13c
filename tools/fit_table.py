import argparse
from dataclasses import asdict
from pathlib import Path

from jiskin.model import fit
from jiskin.wire import xsection
from jiskin.wire.rl import corner_conditions
from jiskin.wire.stack import read_stack

# Report units of each parameter: scale from SI and the unit's name
SCALES = {
    "r0": (1e-3, "ohm/mm"), "rs0": (1e-3, "ohm/mm"),
    "l0": (1e6, "nH/mm"), "lextm": (1e6, "nH/mm"), "lext": (1e6, "nH/mm"),
}


def table(title: str, header: list[str], rows: list[list[str]]) -> str:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def value(name: str, number: float) -> str:
    scale, _ = SCALES.get(name, (1.0, ""))
    return f"{number * scale:.4g}"


def heading(band: str, name: str) -> str:
    unit = SCALES[name][1] if name in SCALES else fit.unit(band, name)
    return f"{name} ({unit})"


def main() -> None:
    parser = argparse.ArgumentParser(description="print the fitted models of a jiskin fit run as rst tables")
    parser.add_argument("--reference", default="build/rl")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()

    stack = read_stack()
    results = []
    for corner in args.corner:
        conditions = corner_conditions(corner)
        results += fit.fit_all(list(xsection.CASES), corner, conditions.res, conditions.temp,
                               Path(args.reference), stack)

    # Edges and gates
    rows = []
    for result in results:
        gates = result.gates
        jump = "n/a" if gates.jump_pct is None else f"{gates.jump_pct:.2f}%"
        rows.append([result.line.name, result.corner, f"{result.f_mf / 1e9:.2f}", f"{result.f_hf / 1e9:.1f}",
                     ", ".join(result.model.names), f"{gates.r_excess:.3f}", f"{gates.l_excess:.3f}", jump,
                     "written" if result.met else "left out"])
    print(table("Edges, bands and gates", ["Case", "Corner", "f_MF (GHz)", "f_HF (GHz)", "Bands", "fit_r",
                                           "fit_l", "Largest jump", "Model"], rows))

    # Parameters per band
    for band in ("LF", "MF", "HF"):
        names, rows = None, []
        for result in results:
            for fitted in result.bands:
                if fitted.span.name != band:
                    continue
                values = asdict(fitted.parameters)
                names = list(values)
                rows.append([result.line.name, result.corner] + [value(name, values[name]) for name in names])
        if rows:
            print(table(f"{band} parameters", ["Case", "Corner"] + [heading(band, name) for name in names], rows))


if __name__ == "__main__":
    main()

import argparse
import re
from pathlib import Path

from fit_table import table
from jiskin.char.cells import cell as find_cell
from jiskin.driver.model import CELLS, DriverError, read_model
from jiskin.driver.playback import LINE_CASE, LOADS

KINDS = ("table", "thevenin", "table_solver", "thevenin_solver")
HEADINGS = ("Table model (ngspice)", "Thevenin (ngspice)", "Table model (solver)", "Thevenin (solver)")

WIRE = re.compile(r"^Lines: \S+ DC R ([0-9.]+) ohm/mm and C ([0-9.]+) pF/mm in (\d+) pi sections, ending in (\S+) "
                  r"\(in the solver its pin A capacitance, ([0-9.]+) fF rise, ([0-9.]+) fF fall\)\.$")
EXCESS = re.compile(r", ([0-9.]+) on (delay|slew)$")
EDGE_WORST = re.compile(r"^worst (\S+) output (rise|fall) at \S+: ([0-9.]+) into (\S+) at (\S+)$")
WORST = re.compile(r"^worst (.+?): (not run|[0-9.]+)")


def excess(field: str, where: str) -> tuple[float, str] | None:
    if field == "not run":
        return None
    match = EXCESS.search(field)
    if match is None:
        raise SystemExit(f"{where}: no excess in {field!r}")
    return float(match.group(1)), match.group(2)


def read_report(path: Path) -> dict:
    """The wire, the playback points, the worst line of each cell and edge and of each kind in one jiskin
    driver report."""
    if not path.is_file():
        raise SystemExit(f"{path} missing; make driver writes it")
    wire, points, by_edge, worst = None, [], {}, {}
    in_points = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"

        # Wire of the corner
        match = WIRE.match(line)
        if match:
            wire = match.groups()
            continue

        # Playback points
        if line.startswith("cell | edge | load | probe"):
            in_points = True
            continue
        if in_points:
            if not line:
                in_points = False
                continue
            fields = line.split(" | ")
            if len(fields) != 9:
                raise SystemExit(f"{where}: {len(fields)} fields, not 9")
            cell, edge, load, probe = fields[:4]
            points.append({"cell": cell, "edge": edge, "load": load, "probe": probe,
                           **{kind: excess(field, where) for kind, field in zip(KINDS, fields[5:])}})
            continue

        # Worst of each cell and edge, then of each kind
        match = EDGE_WORST.match(line)
        if match:
            cell, edge, value, load, probe = match.groups()
            by_edge[(cell, edge)] = (float(value), load, probe)
            continue
        match = WORST.match(line)
        if match:
            worst[match.group(1)] = None if match.group(2) == "not run" else float(match.group(2))

    if wire is None or not points or not by_edge or len(worst) != len(KINDS):
        raise SystemExit(f"{path}: not a whole driver report, which gives its wire, its points, the worst of each "
                         f"cell and edge and {len(KINDS)} worst lines")
    return {"wire": wire, "points": points, "by_edge": by_edge, "worst": worst}


def read_models(folder: Path, corner: str) -> list:
    """The model file of each driver cell at the corner, in the order of the cells."""
    models = []
    for name in CELLS:
        cell = find_cell(name)
        path = folder / f"{cell.short}_{cell.arcs[0].name}_{corner}.json"
        try:
            models.append(read_model(path))
        except DriverError as error:
            raise SystemExit(f"{error}; make driver writes it") from None
    return models


def worst_of(points: list[dict], kind: str) -> tuple[float, dict] | None:
    found = [(point[kind][0], point) for point in points if point[kind] is not None]
    return max(found, key=lambda pair: pair[0]) if found else None


def femto(value: float) -> str:
    return f"{value * 1e15:.3f}"


def main() -> None:
    parser = argparse.ArgumentParser(description="print the driver models and playback of a jiskin driver run "
                                                 "as rst tables")
    parser.add_argument("--reports", default="build/report")
    parser.add_argument("--models", default="build/driver")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()

    reports = {corner: read_report(Path(args.reports) / f"driver_{corner}.txt") for corner in args.corner}
    built = {corner: read_models(Path(args.models), corner) for corner in args.corner}
    for corner, report in reports.items():
        played = {point["cell"] for point in report["points"]}
        if played != {model.short for model in built[corner]}:
            raise SystemExit(f"driver_{corner}: the report plays back {sorted(played)}, not the model files' cells")
    models = [(corner, model) for name in CELLS for corner in args.corner
              for model in built[corner] if model.cell == name]

    # Wire of each corner
    rows = []
    for corner, report in reports.items():
        resistance, capacitance, sections, receiver, rise, fall = report["wire"]
        rows.append([corner, resistance, capacitance, sections, find_cell(receiver).short, f"{rise} / {fall}"])
    print(table(f"Playback lines of {LINE_CASE}, DC R plus C",
                ["Corner", "R (ohm/mm)", "C (pF/mm)", "Sections", "Receiver", "Receiver pin A, rise / fall (fF)"],
                rows))

    # Stages of each model, with the capacitances that each edge's fit gave them
    rows = []
    for corner, model in models:
        rise, fall = model.edges["rise"], model.edges["fall"]
        for number, stage in enumerate(model.stages):
            name = f"{stage.control.node} to {stage.output}" + ("" if stage.control.pin else " (internal control)")
            density = stage.density
            capacitances = [" / ".join(femto(values[number]) for values in (item.ground, item.miller, item.feed))
                            for item in (rise, fall)]
            rows.append([model.short, corner, name, f"{len(stage.table.first)} x {len(stage.table.second)}",
                         f"{density.midpoint:.4f}", f"{density.worst:.4f} over {density.checked}", *capacitances,
                         f"{rise.residual[number]:.2%} / {fall.residual[number]:.2%}"])
    print(table("Table models, one row a stage, capacitances in fF",
                ["Cell", "Corner", "Stage", "Table", "Worst midpoint", "Worst swept point",
                 "Ground / capacitor / feedthrough, rise", "Ground / capacitor / feedthrough, fall",
                 "Fit residual, rise / fall"], rows))

    # Playback per cell, corner and load
    rows = []
    for corner, model in models:
        for load in LOADS:
            chosen = [point for point in reports[corner]["points"]
                      if point["cell"] == model.short and point["load"] == load.name]
            if not chosen:
                raise SystemExit(f"driver_{corner}: no points of {model.short} into {load.name}")
            row = [model.short, corner, load.name]
            for kind in KINDS:
                found = worst_of(chosen, kind)
                if found is None:
                    row.append("not run")
                elif kind == "table":
                    value, point = found
                    row.append(f"{value:.3f} ({point['edge']} {point['probe']} {point[kind][1]})")
                else:
                    row.append(f"{found[0]:.3f}")
            rows.append(row)
    print(table("Playback against the transistors, worst excess over edges and probes",
                ["Cell", "Corner", "Load"] + list(HEADINGS), rows))

    # Worst of the table model in ngspice per cell and output edge
    rows = []
    for corner, model in models:
        for edge in ("rise", "fall"):
            printed = reports[corner]["by_edge"].get((model.short, edge))
            chosen = [point for point in reports[corner]["points"]
                      if point["cell"] == model.short and point["edge"] == edge]
            found = worst_of(chosen, "table")
            if printed is None or found is None:
                raise SystemExit(f"driver_{corner}: no worst line or no points of {model.short} output {edge}")
            # The report's own worst line must agree with its rows, or the parse went wrong. The rows give
            # three decimals, so two points may tie there, and the worst line names one of them.
            value, load, probe = printed
            named = [point for point in chosen if (point["load"], point["probe"]) == (load, probe)]
            if len(named) != 1 or value != found[0] or named[0]["table"][0] != value:
                raise SystemExit(f"driver_{corner}: worst of {model.short} output {edge} in the rows is {found[0]}, "
                                 f"the report says {value} into {load} at {probe}")
            rows.append([model.short, corner, edge, f"{value:.3f}", load, probe, named[0]["table"][1]])
    print(table("Worst excess of the table model in ngspice per cell and output edge",
                ["Cell", "Corner", "Output edge", "Excess", "Load", "Probe", "On"], rows))

    # Worst per corner
    rows = []
    for corner, report in reports.items():
        row = [corner, str(len(report["points"]))]
        for kind, printed in zip(KINDS, report["worst"].values()):
            found = worst_of(report["points"], kind)
            if found is None or printed is None:
                if (found is None) != (printed is None):
                    raise SystemExit(f"driver_{corner}: the rows and the report's worst line of {kind} disagree")
                row.append("not run")
                continue
            value, point = found
            if value != printed:
                raise SystemExit(f"driver_{corner}: worst {kind} of the rows is {value}, the report says {printed}")
            row.append(f"{value:.3f} ({point['cell']} {point['edge']} {point['load']} {point['probe']})")
        rows.append(row)
    print(table("Worst excess per corner", ["Corner", "Points"] + list(HEADINGS), rows))


if __name__ == "__main__":
    main()

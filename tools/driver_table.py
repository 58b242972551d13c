import argparse
import re
from pathlib import Path

from fit_table import table
from jiskin.char.cells import cell as find_cell
from jiskin.driver.playback import LINE_CASE, LOADS

KINDS = ("table", "thevenin", "table_solver", "thevenin_solver")
HEADINGS = ("Table model (ngspice)", "Thevenin (ngspice)", "Table model (solver)", "Thevenin (solver)")

WIRE = re.compile(r"^Lines: \S+ DC R ([0-9.]+) ohm/mm and C ([0-9.]+) pF/mm in (\d+) pi sections, ending in (\S+) "
                   r"\(in the solver its pin A capacitance, ([0-9.]+) fF rise, ([0-9.]+) fF fall\)\.$")
MODEL = re.compile(r"^(\S+) (\S+) to (\S+): control node (\S+) \((.+)\), table (\d+) x (\d+)$")
DENSITY = re.compile(r"^  worst midpoint ([0-9.]+) of the bound, worst swept point ([0-9.]+) at .* over (\d+) swept points$")
EDGE = re.compile(r"^  output (rise|fall): output capacitance ([0-9.]+) fF, Miller ([0-9.]+) fF")
EXCESS = re.compile(r", ([0-9.]+) on (delay|slew)$")
WORST = re.compile(r"^worst (.+?): (not run|[0-9.]+)")


def excess(field: str, where: str) -> tuple[float, str] | None:
    if field == "not run":
        return None
    match = EXCESS.search(field)
    if match is None:
        raise SystemExit(f"{where}: no excess in {field!r}")
    return float(match.group(1)), match.group(2)


def read_report(path: Path) -> dict:
    """The wire, the models, the playback points and the worst lines of one jiskin driver report."""
    if not path.is_file():
        raise SystemExit(f"{path} missing; make driver writes it")
    wire, models, points, worst = None, [], [], {}
    in_points = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"

        # Wire of the corner
        match = WIRE.match(line)
        if match:
            wire = match.groups()
            continue

        # Model blocks
        match = MODEL.match(line)
        if match:
            name, _, _, node, kind, rows, columns = match.groups()
            models.append({"cell": find_cell(name).short, "control": node,
                           "internal": not kind.startswith("input pin"), "size": f"{rows} x {columns}",
                           "edges": {}})
            continue
        match = DENSITY.match(line)
        if match and models:
            models[-1]["density"] = (float(match.group(1)), float(match.group(2)), int(match.group(3)))
            continue
        match = EDGE.match(line)
        if match and models:
            models[-1]["edges"][match.group(1)] = (float(match.group(2)), float(match.group(3)))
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

        # Worst of each kind
        match = WORST.match(line)
        if match:
            worst[match.group(1)] = None if match.group(2) == "not run" else float(match.group(2))

    whole = all("density" in model and set(model["edges"]) == {"rise", "fall"} for model in models)
    if wire is None or not models or not whole or not points or len(worst) != len(KINDS):
        raise SystemExit(f"{path}: not a whole driver report, which gives its wire, its models, their points and "
                         f"{len(KINDS)} worst lines")
    return {"wire": wire, "models": models, "points": points, "worst": worst}


def worst_of(points: list[dict], kind: str) -> tuple[float, dict] | None:
    found = [(point[kind][0], point) for point in points if point[kind] is not None]
    return max(found, key=lambda pair: pair[0]) if found else None


def capacitances(pair: tuple[float, float]) -> str:
    return f"{pair[0]:.3f} / {pair[1]:.3f}"


def main() -> None:
    parser = argparse.ArgumentParser(description="print the driver models and playback of a jiskin driver run "
                                                 "as rst tables")
    parser.add_argument("--reports", default="build/report")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()

    reports = {corner: read_report(Path(args.reports) / f"driver_{corner}.txt") for corner in args.corner}
    cells = list(dict.fromkeys(model["cell"] for report in reports.values() for model in report["models"]))
    models = [(corner, model) for cell in cells for corner, report in reports.items()
              for model in report["models"] if model["cell"] == cell]

    # Wire of each corner
    rows = []
    for corner, report in reports.items():
        resistance, capacitance, sections, receiver, rise, fall = report["wire"]
        rows.append([corner, resistance, capacitance, sections, find_cell(receiver).short, f"{rise} / {fall}"])
    print(table(f"Playback lines of {LINE_CASE}, DC R plus C",
                ["Corner", "R (ohm/mm)", "C (pF/mm)", "Sections", "Receiver", "Receiver pin A, rise / fall (fF)"],
                rows))

    # Models
    rows = []
    for corner, model in models:
        middle, share, checked = model["density"]
        rows.append([model["cell"], corner, model["control"] + (" (internal)" if model["internal"] else ""),
                     model["size"], f"{middle:.4f}", f"{share:.4f} over {checked}",
                     capacitances(model["edges"]["rise"]), capacitances(model["edges"]["fall"])])
    print(table("Table models, capacitances in fF",
                ["Cell", "Corner", "Control node", "Table", "Worst midpoint", "Worst swept point",
                 "Output / Miller, rise", "Output / Miller, fall"], rows))

    # Playback per cell, corner and load
    rows = []
    for corner, model in models:
        for load in LOADS:
            chosen = [point for point in reports[corner]["points"]
                      if point["cell"] == model["cell"] and point["load"] == load.name]
            if not chosen:
                raise SystemExit(f"driver_{corner}: no points of {model['cell']} into {load.name}")
            row = [model["cell"], corner, load.name]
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
            # The report's own worst line must agree with its rows, or the parse went wrong
            if value != printed:
                raise SystemExit(f"driver_{corner}: worst {kind} of the rows is {value}, the report says {printed}")
            row.append(f"{value:.3f} ({point['cell']} {point['edge']} {point['load']} {point['probe']})")
        rows.append(row)
    print(table("Worst excess per corner", ["Corner", "Points"] + list(HEADINGS), rows))


if __name__ == "__main__":
    main()

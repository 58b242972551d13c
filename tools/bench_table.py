import argparse
import json
from pathlib import Path

from jiskin.bench.point import RESOLUTION

PS = 1e12


def read(path: Path) -> dict:
    if not path.is_file():
        raise SystemExit(f"{path} missing; make bench writes it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path}: not JSON: {error}") from None


def shift_cell(full: dict, rc: dict) -> str:
    delay, slew = full["delay_s"] - rc["delay_s"], full["slew_s"] - rc["slew_s"]
    marks = [" (above resolution)" if abs(value) >= RESOLUTION else "" for value in (delay, slew)]
    return f"{delay * PS:+.3f}{marks[0]} / {slew * PS:+.3f}{marks[1]}"


def bench_table(data: dict) -> list[str]:
    """Delay and slew shift of ngspice, full minus RC, by case, driver and output edge against length."""
    points = data["points"]
    lengths = sorted({point["length_m"] for point in points})
    rows = {}
    for point in points:
        for edge, figures in point["edges"].items():
            rows.setdefault((point["case"], point["cell"], edge), {})[point["length_m"]] = shift_cell(
                figures["ngspice_full"], figures["ngspice_rc"])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Driver", "     - Output"]
    lines += [f"     - {length * 1e3:g} mm" for length in lengths]
    for (case, cell, edge), found in rows.items():
        lines += [f"   * - {case}", f"     - {cell}", f"     - {edge}"]
        lines += [f"     - {found.get(length, 'not run')}" for length in lengths]
    return lines


def error_line(data: dict) -> str:
    worst = max(((figures["full_excess"], point["case"], point["cell"], point["length_m"], edge)
                 for point in data["points"] for edge, figures in point["edges"].items()), default=None)
    if worst is None:
        return "no points"
    value, case, cell, length, edge = worst
    return f"worst bench_full {value:.3f}, {cell} on {length * 1e3:g} mm of {case}, output {edge}"


def checks_line(data: dict) -> str:
    """Largest move of any figure at half the steps over every point, and of the wire delay at 2N over the
    points whose N the time rule chose."""
    points = data["points"]
    halving = max(points, key=lambda point: point["halving_move_s"])
    doubled = [point for point in points if point["doubled_change"] is not None]
    text = (f"halving {halving['halving_move_s'] * PS:.4f} ps at most over {len(points)} points "
            f"({halving['cell']} on {halving['length_m'] * 1e3:g} mm of {halving['case']})")
    if not doubled:
        return text + "; no point took the time rule, so none ran at 2N"
    worst = max(doubled, key=lambda point: point["doubled_change"])
    return (text + f"; 2N {worst['doubled_change']:.3%} at most over {len(doubled)} points "
            f"({worst['cell']} on {worst['length_m'] * 1e3:g} mm of {worst['case']})")


def cost_line(data: dict) -> str:
    points = data["points"]
    count = len(points)
    means = [sum(point[key] for point in points) / count for key in ("section_seconds", "spice_seconds", "solver_seconds")]
    return (f"{count} points, mean seconds per point: choice of N {means[0]:.2f}, ngspice {means[1]:.2f}, "
            f"solver {means[2]:.2f}")


def shift_table(found: list[dict]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Case", "     - Point",
             "     - ngspice delay / slew shift (ps)", "     - solver (ps)", "     - exact line (ps)", "     - shift",
             "     - halving (ps)"]
    for item in found:
        lines += [f"   * - {item['corner']}", f"     - {item['case']}", f"     - {item['point']}"]
        for source in ("spice", "solver", "exact"):
            shift = item[source]
            lines.append(f"     - {shift['delay_shift_s'] * PS:+.3f} / {shift['slew_shift_s'] * PS:+.3f}")
        lines.append(f"     - {item['excess']:.3f}")
        lines.append(f"     - {item['halving_move_s'] * PS:.4f}")
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(description="print the tables of doc/bench.rst from the files of make bench")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--folder", default="build/bench")
    args = parser.parse_args()
    folder = Path(args.folder)
    studies = []
    for corner in args.corner:
        data = read(folder / f"bench_{corner}.json")
        print(f"{corner}: {error_line(data)}; {checks_line(data)}; {cost_line(data)}; "
              f"left out: {data['absent'] or 'none'}")
        print()
        print("\n".join(bench_table(data)))
        print()
        studies += read(folder / f"shift_{corner}.json")["points"]
    print("\n".join(shift_table(studies)))


if __name__ == "__main__":
    main()

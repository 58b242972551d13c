import argparse
import csv
from pathlib import Path

from bench_table import read as read_json

PS = 1e12


def read_csv(path: Path) -> list[dict]:
    if not path.is_file():
        raise SystemExit(f"{path} missing; make sta writes it")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def sdf_line(corner: str, data: dict) -> str:
    """Worst sdf_wire figure of a corner's bench points, with its point."""
    value, case, cell, length = max((point["sdf_wire_excess"], point["case"], point["cell"], point["length_m"])
                                    for point in data["points"])
    return f"{corner}: {len(data['points'])} points, worst sdf_wire {value:.3f}, {cell} on {length * 1e3:g} mm of {case}"


def path_line(corner: str, data: dict) -> str:
    """Largest move of ngspice's path delay when a point's steps are halved."""
    value, case, cell, length = max((point["path_halving_move_s"], point["case"], point["cell"], point["length_m"])
                                    for point in data["points"])
    return f"{corner}: path delay halving at most {value * PS:.3f} ps, {cell} on {length * 1e3:g} mm of {case}"


def error_table(rows: list[dict]) -> list[str]:
    """Least, largest and mean error of the RC and SDF timing by length, over cases, drivers and edges."""
    lengths = sorted({row["length_mm"] for row in rows}, key=float)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Length (mm)", "     - Edges",
             "     - RC error, least to largest (%)", "     - RC error, mean (%)",
             "     - SDF error, least to largest (%)"]
    for length in lengths:
        rc = [float(row["rc_error_pct"]) for row in rows if row["length_mm"] == length]
        full = [float(row["sdf_error_pct"]) for row in rows if row["length_mm"] == length]
        lines += [f"   * - {length}", f"     - {len(rc)}", f"     - {min(rc):+.3f} to {max(rc):+.3f}",
                  f"     - {sum(rc) / len(rc):+.3f}", f"     - {min(full):+.3f} to {max(full):+.3f}"]
    return lines


def main() -> None:
    parser = argparse.ArgumentParser(description="print the tables of doc/sta.rst from make bench and make sta")
    parser.add_argument("--bench", default="build/bench")
    parser.add_argument("--report", default="build/report")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()
    for corner in args.corner:
        data = read_json(Path(args.bench) / f"bench_{corner}.json")
        print(sdf_line(corner, data))
        print(path_line(corner, data))
        table = Path(args.report) / f"sta_rc_error_{corner}.csv"
        if table.is_file():
            print("\n".join(error_table(read_csv(table))))


if __name__ == "__main__":
    main()

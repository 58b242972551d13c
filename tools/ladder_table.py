import argparse
import json
from pathlib import Path

from fit_table import table
from jiskin.wire import xsection

PS = 1e12


def pair(record: dict) -> str:
    return f"{record['delay_s'] * PS:.2f} / {record['slew_s'] * PS:.2f}"


def spread(point: dict) -> str:
    """Continued minus held, delay and slew in ps."""
    delay, slew = (point["exact_reference_continued"][key] - point["exact_reference"][key]
                   for key in ("delay_s", "slew_s"))
    return f"{delay * PS:+.3f} / {slew * PS:+.3f}"


def main() -> None:
    parser = argparse.ArgumentParser(description="print the ladders of a jiskin ladder run as rst tables")
    parser.add_argument("--ladders", default="build/ladder")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()

    records = []
    for corner in args.corner:
        for name in xsection.CASES:
            path = Path(args.ladders) / f"{name}_{corner}.json"
            if path.exists():
                records.append(json.loads(path.read_text()))

    # Ladder against the reference
    rows = []
    for record in records:
        ladder, gates = record["ladder"], record["gates"]
        corners = ", ".join(f"{section['corner_hz'] / 1e9:.3g}" for section in ladder["sections"])
        rows.append([record["case"], record["corner"], str(len(ladder["sections"])), corners,
                     f"{ladder['r0_ohm_per_m'] * 1e-3:.3f}", f"{ladder['l_inf_h_per_m'] * 1e6:.4f}",
                     f"{gates['r_excess']:.3f} at {gates['r_worst_hz'] / 1e9:.3g} GHz",
                     f"{gates['l_excess']:.3f} at {gates['l_worst_hz'] / 1e9:.3g} GHz"])
    print(table("Ladders against the filament reference at the unseen points",
                ["Case", "Corner", "Sections kept", "Corners (GHz)", "R0 (ohm/mm)", "L_inf (nH/mm)", "ladder_r",
                 "ladder_l"], rows))

    # Line gates
    rows = []
    for record in records:
        for point in record["points"]:
            rows.append([f"{record['case']} {record['corner']}", point["point"], str(point["sections"]),
                         pair(point["exact_ladder"]), pair(point["ngspice_ladder"]),
                         f"{point['writer_excess']:.3f} ({point['writer_worst']})", pair(point["exact_reference"]),
                         f"{point['model_excess']:.3f} ({point['model_worst']})",
                         spread(point)])
    print(table("Line points, delay / slew in ps",
                ["Line", "Point", "N", "Exact ladder", "ngspice ladder", "Writer", "Exact reference", "Model",
                 "Continued minus held"], rows))

    # Full minus RC
    rows = []
    for record in records:
        for point in record["points"]:
            shifts = []
            for full, rc in (("exact_reference", "exact_reference_rc"), ("ngspice_ladder", "ngspice_rc")):
                shifts.append({key: point[full][key] - point[rc][key] for key in ("delay_s", "slew_s")})
            rows.append([f"{record['case']} {record['corner']}", point["point"],
                         f"{shifts[0]['delay_s'] * PS:+.2f} / {shifts[0]['slew_s'] * PS:+.2f}",
                         f"{shifts[1]['delay_s'] * PS:+.2f} / {shifts[1]['slew_s'] * PS:+.2f}"])
    print(table("Full minus RC, delay / slew in ps",
                ["Line", "Point", "Exact line of the reference", "ngspice ladder line"], rows))


if __name__ == "__main__":
    main()

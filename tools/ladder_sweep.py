import argparse
import sys
from pathlib import Path

from jiskin.ladder import stage as ladder
from jiskin.model import fit
from jiskin.wire import xsection
from jiskin.wire.stack import read_stack
from ladder_table import table

CORNERS = ("tt", "ss", "ff")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="every gate of the Foster ladder for each section count")
    parser.add_argument("--case", default="m5w4")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sections", type=int, nargs="*", default=list(range(3, 11)))
    parser.add_argument("--models", default="build/fit")
    parser.add_argument("--reference", default="build/rl")
    parser.add_argument("--run", default="build/run/ladder_sweep")
    args = parser.parse_args(argv)

    stack = read_stack()
    models, references = {}, {}
    for corner in CORNERS:
        for name, model in ladder.read_models(Path(args.models), corner, list(xsection.CASES)).items():
            if model is not None:
                models[name, corner] = model
                references[name, corner] = fit.read_reference(Path(args.reference) / f"{name}_{corner}.csv")
    if (args.case, args.corner) not in models:
        print(f"no written model of {args.case} at {args.corner} under {args.models}", file=sys.stderr)
        return 1

    rows = []
    for count in args.sections:
        key = (args.case, args.corner)
        folder = Path(args.run) / f"k{count}"
        result = ladder.judge(args.case, args.corner, models[key], references[key], stack, count, folder)
        writer = max((item.writer + (item.point.name,) for item in result.points), key=lambda entry: entry[0])
        model = max((item.model + (item.point.name,) for item in result.points), key=lambda entry: entry[0])
        others = [ladder.judge(name, corner, models[name, corner], references[name, corner], stack, count, None)
                  for name, corner in models]
        r_worst = max(others, key=lambda entry: entry.r_excess)
        l_worst = max(others, key=lambda entry: entry.l_excess)
        rows.append([str(count), str(len(result.ladder.sections)), f"{result.r_excess:.3f}", f"{result.l_excess:.3f}",
                     f"{writer[0]:.3f} ({writer[2]} {writer[1]})", f"{model[0]:.3f} ({model[2]} {model[1]})",
                     f"{r_worst.r_excess:.3f} ({r_worst.case} {r_worst.corner})",
                     f"{l_worst.l_excess:.3f} ({l_worst.case} {l_worst.corner})"])
    print(table(f"Gates of {args.case} at {args.corner} for each section count, and the worst ladder_r and "
                f"ladder_l over all {len(models)} written models",
                ["K", "Kept", "ladder_r", "ladder_l", "Writer", "Model", "Worst ladder_r", "Worst ladder_l"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# ngspice keeps going after a failed measure, a missing vector, a PWL whose times fall or a resistor of zero,
# and only says so in its output.
FAILURE = re.compile(r"^\s*(error|fatal)\b|\bfailed!?\s*$|no such (vector|variable)|out of interval|timestep too small|"
                     r"non-increasing pwl|too small, set to", re.I)


class SimulationError(RuntimeError):
    pass


def run(deck: str, folder: Path, name: str = "deck.sp") -> str:
    """Run one deck in batch mode in its own folder and return its output."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / name
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    (folder / (path.stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    problems = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if problems:
        raise SimulationError(f"ngspice reported on {path}: " + " | ".join(problems[:5]))
    return output


def records(output: str, tag: str, fields: tuple, source: str = "ngspice output") -> dict:
    """Collect lines '@tag key... name=value ...' into {keys: {name: value}}."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != f"@{tag}":
            continue
        keys = tuple(word for word in words[1:] if "=" not in word)
        pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
        names = tuple(name for name, _ in pairs)
        if names != fields:
            raise SimulationError(f"{source}: record {line.strip()!r} lacks the fields {fields}")
        values = {}
        for name, text in pairs:
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"{source}: {name}={text!r} is not a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{source}: {name} is {text} in {line.strip()!r}")
            values[name] = value
        if keys in found:
            raise SimulationError(f"{source}: record {tag} {' '.join(keys)} appears twice")
        found[keys] = values
    return found

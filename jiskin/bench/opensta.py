import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from jiskin.bench import sdf
from jiskin.bench.files import PointFiles
from jiskin.bench.verilog import BenchPath
from jiskin.pending import PendingError, read_config

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "path.tcl"
RUNS = ("rc", "sdf")
EDGES = ("rise", "fall")
DONE = "path.tcl: done"

RECORD = re.compile(r"^@sta (\S+) (\S+) arrival=(\S+) wire=(\S+)$")
FIGURES = ("arrival", "wire")
MESSAGE = re.compile(r"^\s*(Warning|Error)\b")
TIME_UNIT = re.compile(r'^\s*time_unit\s*:\s*"(1|10|100)(ps|ns|us)"\s*;', re.M)
LOAD_UNIT = re.compile(r"^\s*capacitive_load_unit\s*\(\s*1\s*,\s*(ff|pf)\s*\)\s*;", re.M | re.I)
THRESHOLD = re.compile(r"^\s*(slew_(?:lower|upper)_threshold_pct_(?:rise|fall)|slew_derate_from_library)\s*:\s*(\S+?)\s*;",
                       re.M)
SECONDS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
FARADS = {"ff": 1e-15, "pf": 1e-12}


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibertyUnits:
    """What the Liberty's numbers mean: its time and load units, and its slew thresholds and derate."""

    time: float
    capacitance: float
    lower: float
    upper: float
    derate: float

    def transition(self, ramp: float) -> float:
        """A straight ramp's full swing time as the Liberty's own transition, in its time unit."""
        return ramp * (self.upper - self.lower) / 100.0 * self.derate / self.time


def liberty_units(file: Path) -> LibertyUnits:
    if not file.is_file():
        raise StaError(f"Liberty missing: {file}")
    text = file.read_text()
    time, load = TIME_UNIT.search(text), LOAD_UNIT.search(text)
    if not time or not load:
        raise StaError(f"{file}: no time_unit or capacitive_load_unit that the reader knows")
    values = {}
    for name, value in THRESHOLD.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise StaError(f"{file}: {name} is {value!r}, not a number") from None
    missing = [name for name in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                                 "slew_derate_from_library") if name not in values]
    if missing:
        raise StaError(f"{file}: no {', '.join(missing)}")
    for end in ("lower", "upper"):
        if values[f"slew_{end}_threshold_pct_rise"] != values[f"slew_{end}_threshold_pct_fall"]:
            raise StaError(f"{file}: the {end} slew thresholds of rise and fall differ, so one input transition "
                           f"cannot hold both edges")
    lower, upper = values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"]
    if not 0.0 <= lower < upper <= 100.0 or not values["slew_derate_from_library"] > 0.0:
        raise StaError(f"{file}: slew thresholds {lower:g}% and {upper:g}% with derate "
                       f"{values['slew_derate_from_library']:g} do not give a transition")
    return LibertyUnits(float(time.group(1)) * SECONDS[time.group(2)], FARADS[load.group(1).lower()], lower, upper,
                        values["slew_derate_from_library"])


def read_records(output: str, timed: bool) -> dict:
    """Arrival at the output port and wire delay of the line by (run, output port edge), in the script's time
    unit. Any warning or error, a garbled record, a missing one or a missing end fails."""
    lines = output.splitlines()
    messages = [line.strip() for line in lines if MESSAGE.match(line)]
    if messages:
        raise StaError("OpenSTA said: " + " | ".join(messages[:5]))
    if not lines or lines[-1].strip() != DONE:
        raise StaError(f"sta/path.tcl did not end with {DONE!r}: " + " | ".join(line.strip() for line in lines[-3:]))
    found = {}
    for line in lines:
        if not line.startswith("@sta"):
            continue
        match = RECORD.match(line.strip())
        if not match or match.group(1) not in RUNS or match.group(2) not in EDGES:
            raise StaError(f"sta/path.tcl record {line.strip()!r} is not read")
        key = (match.group(1), match.group(2))
        try:
            values = {name: float(text) for name, text in zip(FIGURES, match.group(3, 4))}
        except ValueError:
            raise StaError(f"sta/path.tcl record {line.strip()!r} gives no number") from None
        if not all(math.isfinite(value) for value in values.values()) or key in found:
            raise StaError(f"sta/path.tcl record {line.strip()!r} is not a number or comes twice")
        found[key] = values
    wanted = {(run, edge) for run in RUNS for edge in EDGES} if timed else set()
    if set(found) != wanted:
        raise StaError(f"sta/path.tcl gave the records {sorted(found)}, not {sorted(wanted)}")
    return found


def run_path(path: BenchPath, files: PointFiles, liberty: Path, ramp: float, load: float, timed: bool,
             folder: Path) -> dict:
    """OpenSTA on one point's files: the arrival at the output port and the line's wire delay in s by (run, edge
    of the output port), RC and with SDF. Untimed, it reads and annotates the files only, and gives nothing."""
    if shutil.which("sta") is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    if not SCRIPT.is_file():
        raise StaError(f"script missing: {SCRIPT}")
    try:
        sdf.wire_delays(path, files.sdf)
    except sdf.SdfError as error:
        raise StaError(f"SDF not read: {error}") from None
    units = liberty_units(liberty)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {
        "JISKIN_LOG": (folder / "sta.log").resolve(), "JISKIN_TIMED": "1" if timed else "0",
        "JISKIN_DRIVER_INPUT": path.driver_input, "JISKIN_DRIVER_OUTPUT": path.driver_output,
        "JISKIN_RECEIVER_INPUT": path.receiver_input, "JISKIN_RECEIVER_OUTPUT": path.receiver_output,
        "JISKIN_LIBERTY": liberty.resolve(), "JISKIN_VERILOG": files.verilog.resolve(),
        "JISKIN_SPEF": files.spef.resolve(), "JISKIN_SDF": files.sdf.resolve(),
        "JISKIN_INPUT_SLEW": f"{units.transition(ramp):.9g}", "JISKIN_LOAD": f"{load / units.capacitance:.9g}",
    }
    env = dict(os.environ, **{name: str(value) for name, value in settings.items()})
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "path.out").write_text(output)
    if result.returncode != 0:
        said = [line.strip() for line in output.splitlines() if line.startswith("path.tcl:") or MESSAGE.match(line)]
        raise StaError(f"OpenSTA exited {result.returncode} on {files.spef.name}: "
                       + " | ".join(said or [line.strip() for line in output.splitlines()[-3:]]))
    return {key: {name: value * units.time for name, value in values.items()}
            for key, values in read_records(output, timed).items()}


def liberties(config: Path) -> dict:
    """The written Liberty of each corner of the signoff configuration, in its order, from the project's root."""
    found = {}
    root = config.parent.parent
    for corner in read_config(config).get("corner", []):
        libraries = corner.get("lib", [])
        if libraries:
            found[corner["name"]] = root / libraries[0]
    if not found:
        raise PendingError(f"{config}: no corner has a written Liberty")
    return found


def liberty_of(corner: str, libraries: dict) -> tuple[Path, bool]:
    """The corner's own Liberty, which times its paths, or else the first one written, against which its files
    are read and annotated only (design review finding 23)."""
    if corner in libraries:
        return libraries[corner], True
    return next(iter(libraries.values())), False

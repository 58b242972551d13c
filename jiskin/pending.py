import tomllib
from dataclasses import dataclass
from pathlib import Path


# A built row may stand only with a reason that starts with this word and gives the figure
MISSED = "missed"


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_rows(path: Path) -> list[Row]:
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    rows, seen = [], set()
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        key, reason = parts
        if key.count(":") < 1 or any(not piece for piece in key.split(":")):
            raise PendingError(f"{path}:{number}: {key!r} is not a key of the form NAME:CHECK[:ITEM]")
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        seen.add(key)
        rows.append(Row(key, reason, number))
    return rows


def case_rows(path: Path, prefix: str, corner: str) -> dict:
    """Project rows PREFIX + CASE/CORNER of one corner, by case."""
    rows = {}
    for row in read_rows(path):
        if not row.key.startswith(prefix):
            continue
        name, _, at = row.key[len(prefix):].partition("/")
        if at == corner:
            rows[name] = row
    return rows


def unlisted(figures: list[str], row: Row | None) -> list[str]:
    """The missed figures, as printed, that row does not give as a miss. Without a row that is all of them."""
    return [figure for figure in figures if row is None or not row.reason.startswith(MISSED) or figure not in row.reason]


def read_config(path: Path) -> dict:
    """The configuration with its included files folded in, as signoff reads it."""
    if not path.is_file():
        raise PendingError(f"configuration missing: {path}")
    config = tomllib.loads(path.read_text())
    root = path.parent.parent
    include = config.pop("include", None)
    if include:
        for name in [include] if isinstance(include, str) else include:
            more = read_config(root / name)
            for key, value in more.items():
                if isinstance(value, list) and isinstance(config.get(key), list):
                    config[key] = value + config[key]
                else:
                    config.setdefault(key, value)
    return config


# Spec rows that are accuracy gates of the architecture. Any other row, a hand check or the mesh
# check of the filament solver, may stand once built as a measured miss.
GATES = frozenset({
    "stack", "fit_r", "fit_l", "continuity", "ladder_r", "ladder_l", "ladder_writer", "ladder_model",
    "solver_linear", "solver_reference", "bench_full", "driver_playback", "shift", "sta_path", "sdf_wire",
})


# Figures of a built bench that it does not print yet, by bench. Every built bench prints all of its figures.
UNPRINTED: dict[str, frozenset] = {}


def gate_problems(rows: list[Row], config: dict, name: str) -> list[str]:
    """Gates may stand on the list only while their bench is not built; other built rows only as a miss."""
    benches = {bench["name"] for bench in config.get("bench", [])}
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    problems = []
    for row in rows:
        parts = row.key.split(":")
        if parts[0] != name:
            continue
        if parts[1] in ("reference", "arcs"):
            problems.append(f"line {row.line}: {row.key} lists an accuracy gate of the Liberty")
        elif parts[1] == "spec" and len(parts) > 2:
            spec = specs.get(parts[2])
            if spec is None:
                problems.append(f"line {row.line}: {row.key} names no [[spec]] row")
                continue
            bench, _, figure = spec["figure"].partition(".")
            if figure in UNPRINTED.get(bench, ()):
                bench = None
            if bench in benches and parts[2] in GATES:
                problems.append(f"line {row.line}: {row.key} is a gate whose bench {bench} is built, so it must be met")
            elif bench in benches and not row.reason.startswith(MISSED):
                problems.append(f"line {row.line}: {row.key} is built, so it may stand only as a miss "
                                f"whose reason starts '{MISSED}' and gives the measured figure")
            elif bench not in benches and not row.reason.startswith("not built yet"):
                problems.append(f"line {row.line}: {row.key} has no bench, so its reason must say 'not built yet'")
    return problems


def check(pending: Path, config_path: Path) -> list[Row]:
    rows = read_rows(pending)
    config = read_config(config_path)
    name = config.get("name", config_path.stem)
    problems = gate_problems(rows, config, name)
    if problems:
        raise PendingError("pending list breaks the gate rule:\n  " + "\n  ".join(problems))
    return rows

from pathlib import Path
from string import Template

DECKS = Path(__file__).resolve().parents[2] / "decks"


class DeckTemplate(Template):
    # SPICE control scripts use $ and braces, so the deck templates take % instead.
    delimiter = "%"


def render(name: str, **values) -> str:
    path = DECKS / name
    if not path.is_file():
        raise FileNotFoundError(f"deck template missing: {path}")
    try:
        return DeckTemplate(path.read_text()).substitute(values)
    except KeyError as missing:
        raise KeyError(f"deck {name} needs a value for {missing}") from None


def number(value: float) -> str:
    return f"{value:.6e}"


def model_lines(files) -> str:
    params = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    return "\n".join([params] + [f".include {path}" for path in files])

from pathlib import Path


def stacked():
    """A figure of two plots, one above the other, on one x axis."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0))
    return figure, upper, lower


def resistance_and_inductance():
    """A figure of R above L on one log frequency axis."""
    return stacked()


def save(figure, upper, lower, title: str, path: Path, legend: bool = True) -> Path:
    """Label R in ohm/mm, L in nH/mm and f in GHz, then write the figure and free it."""
    import matplotlib.pyplot as plt

    upper.set_ylabel("R (ohm/mm)")
    lower.set_ylabel("L (nH/mm)")
    lower.set_xlabel("f (GHz)")
    upper.set_title(title)
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    if legend:
        upper.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path

import math


def excess(error: float, bound: float) -> float:
    """Size of an error as a share of its bound; an error or bound that is not a number counts as a miss."""
    if not bound > 0.0:
        return math.inf
    share = abs(error) / bound
    return share if math.isfinite(share) else math.inf

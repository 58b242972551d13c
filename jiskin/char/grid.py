# Input slews (20% to 80%) double from the kit's smallest index to past the 17 ns that the
# receiver sees from xor2_1 on 5 mm of m5w4 at tt. Loads run from the kit's smallest to 1.5 pF,
# the bench's largest line.
SLEWS_NS = tuple(0.01 * 2**k for k in range(12))
LOADS_PF = (0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5)


def check_index(name: str, values) -> list[float]:
    """A Liberty index must be positive and strictly increasing."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError(f"index {name} is empty")
    if values[0] <= 0.0:
        raise ValueError(f"index {name} starts at {values[0]:g}, not above zero")
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise ValueError(f"index {name} does not increase: {low:g} then {high:g}")
    return values

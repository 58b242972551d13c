from dataclasses import dataclass

# Share of the full swing between the slew's thresholds
SLEW_SHARE = 0.6

# Thresholds of the slew, 20% and 80% with the share above
LOW = (1.0 - SLEW_SHARE) / 2.0
HIGH = 1.0 - LOW


@dataclass(frozen=True)
class Timing:
    """Delay from the input's 50% to the node's 50%, and slew from 20% to 80% of the node, in s."""

    delay: float
    slew: float

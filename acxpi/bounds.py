"""The playback bounds, read by the tables' grid rule and by the judges of playback."""

SHARE = 0.05        # of the ngspice delay
FLOOR = 2.0         # ps
NOISE = 0.03        # share of VDD: the noise bound


def bound(spice: float) -> float:
    """max(5 % of the delay, 2 ps); delay in ps."""
    return max(SHARE * abs(spice), FLOOR)

import math

from .checks import finite
from .noise import power_law_threshold


def share_db(a1, s1, a2, s2, s0, need, shift):
    """Move of the threshold in dB, on the power law through two runs, when the rise of the chain
    output that the comparator needs changes from need to need + shift."""
    need = finite(need, "need")
    shift = finite(shift, "shift")
    base = power_law_threshold(a1, s1, a2, s2, s0, s0 + need)
    moved = power_law_threshold(a1, s1, a2, s2, s0, s0 + need + shift)
    return 20.0 * math.log10(moved / base)

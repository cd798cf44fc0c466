import math

from benches.thresholds import check_levels, curve_levels
from quosam import nominal_thresholds


def distances(level, nominal):
    return [20 * math.log10(level / threshold) for threshold in nominal]


def test_every_threshold_has_levels_exactly_1_db_either_side():
    for range_name in ("H", "L"):
        nominal = nominal_thresholds(range_name)
        levels = check_levels(range_name, typical=True)
        for index in range(7):
            found = [distances(level, nominal)[index] for level in levels]
            assert any(abs(distance - 1.0) < 1e-9 for distance in found)
            assert any(abs(distance + 1.0) < 1e-9 for distance in found)


def test_code1_levels_at_2_5_db_at_every_corner():
    for range_name in ("H", "L"):
        first = nominal_thresholds(range_name)[0]
        levels = check_levels(range_name, typical=False)
        assert [round(20 * math.log10(level / first), 9) for level in levels] == [-2.5, 2.5]


def test_shared_levels_are_taken_once():
    levels = check_levels("H", typical=True)
    assert levels == sorted(levels)
    assert all(20 * math.log10(high / low) > 1e-3 for low, high in zip(levels, levels[1:]))
    assert len(curve_levels(True)) == len(set(round(level, 3) for level in curve_levels(True)))

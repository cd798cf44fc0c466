import pytest

from quosam import MeasurementError
from quosam.whole import (START, check_codes, check_los, decode, read_times, run_whole, window_middle,
                          wrong_reads)

from benches.settle import settling


def figures_for(codes, flags, supply=1.8):
    """Figures as a whole-circuit deck prints them, bits at the rails."""
    figures = {}
    for index, (code, flag) in enumerate(zip(codes, flags)):
        for bit in range(3):
            figures[f"c{bit}_{index}"] = supply if code >> bit & 1 else 0.0
        figures[f"l_{index}"] = supply if flag else 0.0
        figures[f"v_{index}"] = supply
    return figures


def samples_for(codes, flags, start=0.02e-6):
    return [(start + index * 100e-9, code, flag, 1.8)
            for index, (code, flag) in enumerate(zip(codes, flags))]


# READS
def test_read_times_follow_the_falling_edges():
    assert read_times(0.525e-6) == pytest.approx([0.02e-6, 0.12e-6, 0.22e-6, 0.32e-6, 0.42e-6,
                                                  0.52e-6])


def test_decode_weights_each_bit():
    codes = [0, 1, 2, 4, 6, 3]
    flags = [1, 0, 0, 1, 0, 1]
    samples = decode(figures_for(codes, flags), read_times(0.6e-6))
    assert [sample[1] for sample in samples] == codes
    assert [sample[2] for sample in samples] == flags


def test_decode_judges_against_the_supply_of_each_read():
    # 1.0 V is high under a 1.62 V supply and low under 2.2 V
    figures = figures_for([0, 0], [0, 0])
    figures.update({"c0_0": 1.0, "v_0": 1.62, "c0_1": 1.0, "v_1": 2.2})
    samples = decode(figures, read_times(0.2e-6))
    assert [sample[1] for sample in samples] == [1, 0]


def test_decode_missing_or_garbled_read_fails():
    figures = figures_for([1, 2], [0, 0])
    del figures["c1_1"]
    with pytest.raises(MeasurementError, match="c1_1"):
        decode(figures, read_times(0.2e-6))
    figures = figures_for([1, 2], [0, 0])
    figures["v_0"] = float("nan")
    with pytest.raises(MeasurementError, match="v_0 is not finite"):
        decode(figures, read_times(0.2e-6))


# WRONG READS
def test_wrong_reads_counts_code_and_flag():
    samples = samples_for([0, 0, 1, 0, 0, 0], [1, 1, 1, 0, 1, 1])
    assert wrong_reads(samples, 0.0, 1e-6, 0, los=1) == 2
    assert wrong_reads(samples, 0.0, 1e-6, 0) == 1
    # Window is after start up to stop
    assert wrong_reads(samples, 0.22e-6, 1e-6, 0, los=1) == 1
    assert wrong_reads(samples, 0.0, 0.22e-6, 0, los=1) == 1


def test_wrong_reads_for_a_held_code():
    samples = samples_for([3, 3, 4, 4, 4, 3], [0] * 6)
    assert wrong_reads(samples, 0.0, 1e-6, 3) == 3
    assert wrong_reads(samples, 0.0, 1e-6, 4) == 3


def test_wrong_reads_with_no_read_fails():
    with pytest.raises(MeasurementError, match="no reads"):
        wrong_reads(samples_for([0, 0], [1, 1]), 1e-6, 2e-6, 0, los=1)


# LOSS OF SIGNAL
def test_los_asserts_after_eight_zero_codes_and_releases_at_code_two():
    codes = [0] * 2 + [3] * 3 + [0] * 8 + [1] * 2 + [2]
    flags = [1] * 2 + [0] * 3 + [0] * 7 + [1] + [1] * 2 + [0]
    assert check_los(samples_for(codes, flags), release=0.15e-6) == 0


def test_los_flag_a_read_early_or_late_is_wrong():
    codes = [0] * 2 + [3] * 3 + [0] * 8 + [1] * 2 + [2]
    early = [1] * 2 + [0] * 3 + [0] * 6 + [1] * 2 + [1] * 2 + [0]
    late = [1] * 2 + [0] * 3 + [0] * 8 + [1] * 2 + [0]
    assert check_los(samples_for(codes, early), release=0.15e-6) == 1
    assert check_los(samples_for(codes, late), release=0.15e-6) == 1


def test_los_code_one_holds_the_flag():
    codes = [0, 0, 3, 1, 1, 1]
    assert check_los(samples_for(codes, [1, 1, 0, 0, 0, 0]), release=0.15e-6) == 0
    assert check_los(samples_for(codes, [1, 1, 0, 1, 0, 0]), release=0.15e-6) == 1


# CODES
def test_check_codes_reads_the_last_two_of_each_segment():
    plan = [(50.0, "H", 2, 0.5e-6), (70.0, "H", 3, 0.5e-6)]
    edges = [0.0, 0.5e-6]
    good = samples_for([0, 1, 2, 2, 2, 2, 3, 3, 3, 3], [1] * 10)
    assert check_codes(plan, edges, good) == 0
    late = samples_for([0, 1, 2, 2, 2, 2, 2, 2, 3, 2], [1] * 10)
    assert check_codes(plan, edges, late) == 1


def test_check_codes_segment_without_reads_fails():
    plan = [(50.0, "H", 2, 0.5e-6), (70.0, "H", 3, 0.5e-6)]
    with pytest.raises(MeasurementError, match="reads"):
        check_codes(plan, [0.0, 0.5e-6], samples_for([2] * 4, [0] * 4))


# CODE WINDOW
# Chain output of 0.01 mV per mV squared against taps at 40 and 63.4 mV
AMPLITUDES = [30.0, 40.0, 50.0, 60.0, 70.0, 80.0]
OUTPUTS = [0.01 * value ** 2 for value in AMPLITUDES]
TAPS = [0.01 * 40.0 ** 2, 0.01 * 50.0 ** 2, 0.01 * 63.4 ** 2, 0.01 * 80.0 ** 2]


def test_window_middle_of_a_known_law():
    middle, edges = window_middle(AMPLITUDES, OUTPUTS, TAPS, 2)
    assert edges[0] == pytest.approx(50.0, rel=2e-3)
    assert edges[1] == pytest.approx(63.4, rel=2e-3)
    assert middle == pytest.approx((50.0 * 63.4) ** 0.5, rel=2e-3)
    lower, _ = window_middle(AMPLITUDES, OUTPUTS, TAPS, 1)
    assert lower == pytest.approx((40.0 * 50.0) ** 0.5, rel=2e-3)


def test_window_middle_out_of_reach_or_falling_fails():
    with pytest.raises(MeasurementError, match="above the highest"):
        window_middle(AMPLITUDES[:3], OUTPUTS[:3], TAPS, 2)
    falling = list(OUTPUTS)
    falling[3], falling[4] = falling[4], falling[3]
    with pytest.raises(MeasurementError, match="monotonic"):
        window_middle(AMPLITUDES, falling, TAPS, 3)
    with pytest.raises(MeasurementError, match="no window"):
        window_middle(AMPLITUDES, OUTPUTS, TAPS, 7)


# SETTLING
READS = [0.02e-6 + index * 100e-9 for index in range(12)]


def test_settling_counts_to_the_first_read_of_the_last_run():
    codes = [0, 0, 0, 0, 0, 0, 2, 4, 3, 4, 4, 4]
    # Step at 0.525 us; code 4 from the read at 0.92 us on
    assert settling(READS, codes, 0.525e-6, 1.2e-6, 4) == pytest.approx(0.395e-6)
    assert settling(READS, codes, 0.525e-6, 1.2e-6, 3) is None


def test_settling_never_reached():
    assert settling(READS, [0] * 12, 0.525e-6, 1.2e-6, 4) is None


# START SIGNAL AFTER A RAMP

class RampCorner:
    """Stands in for a corner: answers a run with every read at code 0 and the given start line."""

    vdd = 1.62

    def __init__(self, start_line):
        self.start_line = start_line
        self.measures = None

    def run_deck(self, name, deck, parameters, data):
        self.measures = data["measures.inc"]
        reads = read_times(float(parameters["stop"]))
        figures = figures_for([0] * len(reads), [1] * len(reads), supply=self.vdd)
        lines = [f"{key} = {value:g}" for key, value in figures.items()]
        return "\n".join(lines + ([self.start_line] if self.start_line else []))


def test_start_fall_is_measured_at_half_the_supply_and_printed(capsys):
    corner = RampCorner(f"start_fall = {START + 1.5e-6:g}")
    run_whole(corner, [(0.0, "H", 0, 3.0e-6)], "ramp", "whole_cosim.sp", ramp_supply=True)
    assert "when v(xquosam.xfront.start)=0.81 fall=last" in corner.measures
    assert "ramp_start_fall_us = 2.025" in capsys.readouterr().out


@pytest.mark.parametrize("start_line", [f"start_fall = {START + 2.5e-6:g}", "", "start_fall = late"])
def test_start_fall_late_missing_or_garbled_fails(start_line):
    with pytest.raises(MeasurementError):
        run_whole(RampCorner(start_line), [(0.0, "H", 0, 3.0e-6)], "ramp", "whole_cosim.sp",
                  ramp_supply=True)


def test_no_start_fall_is_asked_without_a_ramp():
    corner = RampCorner("")
    run_whole(corner, [(0.0, "H", 0, 1.0e-6)], "codes", "whole_cosim.sp")
    assert "start_fall" not in corner.measures

import numpy as np
import pytest

from katydid import figures, loop, raw

FREQUENCY = np.logspace(5, 10, 401)


def three_poles(gain, poles_hz):
    s = 1j * FREQUENCY
    response = gain * np.ones_like(s)
    for pole in poles_hz:
        response /= 1 + s / pole
    return response


def exact_margin(gain, poles_hz):
    """Margin of three_poles found by bisection on a fine grid."""
    frequency = np.logspace(5, 10, 200001)
    magnitude = gain / np.prod([np.sqrt(1 + (frequency / pole) ** 2) for pole in poles_hz], axis=0)
    at = frequency[np.argmax(magnitude <= 1)]
    return 180 - sum(np.degrees(np.arctan(at / pole)) for pole in poles_hz)


def point(rail_v, current_a, base_gain, b2_gain=None):
    b2_gain = 1e-3 * np.ones_like(FREQUENCY, dtype=complex) if b2_gain is None else b2_gain
    return loop.Point(rail_v, current_a, FREQUENCY, base_gain, b2_gain)


# one loop gain

def test_margin_of_a_known_loop():
    gain, poles = 10.0, (1e6, 30e6, 300e6)
    at, margin = loop.crossing_margin(FREQUENCY, three_poles(gain, poles))
    assert margin == pytest.approx(exact_margin(gain, poles), abs=0.5)
    assert 3e6 < at < 30e6


def test_margin_past_minus_180_is_negative():
    gain, poles = 1000.0, (10e6, 20e6, 40e6)
    _, margin = loop.crossing_margin(FREQUENCY, three_poles(gain, poles))
    assert margin == pytest.approx(exact_margin(gain, poles), abs=0.5)
    assert margin < 0


def test_margin_sees_a_factor_of_two():
    poles = (1e6, 30e6, 100e6)
    _, once = loop.crossing_margin(FREQUENCY, three_poles(20, poles))
    _, twice = loop.crossing_margin(FREQUENCY, three_poles(40, poles))
    assert once - twice > 5


def test_no_crossing_below_unity():
    assert loop.crossing_margin(FREQUENCY, three_poles(0.5, (1e6, 1e7, 1e8))) is None


def test_positive_feedback_is_told_apart():
    assert loop.positive_feedback_above_unity(three_poles(-3, (1e6,)))
    assert not loop.positive_feedback_above_unity(three_poles(3, (1e6,)))
    assert not loop.positive_feedback_above_unity(three_poles(-0.5, (1e6,)))


def test_unequal_lengths_fail():
    with pytest.raises(figures.MeasureError):
        loop.crossing_margin(FREQUENCY[:-1], three_poles(10, (1e6,)))


def test_falling_frequency_fails():
    with pytest.raises(figures.MeasureError):
        loop.crossing_margin(FREQUENCY[::-1], three_poles(10, (1e6,)))


# the scan

def scan():
    return [point(2.40, 1e-4, three_poles(3, (5e6, 60e6, 300e6))),
            point(2.45, 2e-3, three_poles(30, (5e6, 60e6, 300e6))),
            point(2.30, 0.3, three_poles(1e-4, (1e6,)))]


def test_scan_takes_the_smallest_margin_in_either_order():
    forward = loop.scan_figures(scan())
    backward = loop.scan_figures(scan()[::-1])
    assert forward["phase_margin_deg"] == pytest.approx(
        exact_margin(30, (5e6, 60e6, 300e6)), abs=0.5)
    assert forward["worst_rail_v"] == 2.45
    assert backward["phase_margin_deg"] == forward["phase_margin_deg"]
    assert backward["worst_rail_v"] == forward["worst_rail_v"]


def test_scan_without_a_base_crossing_fails():
    points = [point(2.3, 0.3, three_poles(1e-4, (1e6,)))]
    with pytest.raises(figures.MeasureError):
        loop.scan_figures(points)


def test_scan_with_only_base_positive_feedback_fails():
    points = [point(2.5, 5e-3, three_poles(-5, (1e6, 1e7)))]
    with pytest.raises(figures.MeasureError):
        loop.scan_figures(points)


def test_base_positive_feedback_is_counted_and_left_out():
    values = loop.scan_figures(scan() + [point(2.5, 5e-3, three_poles(-5, (1e6, 1e7)))])
    assert values["base_positive_points"] == 1
    assert values["base_crossings"] == 2
    assert values["phase_margin_deg"] == pytest.approx(exact_margin(30, (5e6, 60e6, 300e6)), abs=0.5)


def test_b2_positive_feedback_is_counted():
    points = scan()
    points[1].b2_gain = three_poles(-5, (1e6,))
    values = loop.scan_figures(points)
    assert values["b2_positive_points"] == 1
    assert values["b2_crossings"] == 0
    assert "b2_margin_deg" not in values


def test_read_scan_needs_whole_points():
    with pytest.raises(figures.MeasureError):
        loop.read_scan([object()] * 7)


def test_truncated_scan_file_fails(tmp_path):
    path = tmp_path / "stability.raw"
    header = ("Title: scan\nDate: generated\nPlotname: AC Analysis\nFlags: complex\n"
              "No. Variables: 2\nNo. Points: 10\nVariables:\n\t0\tfrequency\tfrequency\n"
              "\t1\tv(fwd)\tvoltage\nBinary:\n").encode()
    path.write_bytes(header + np.zeros(7 * 2 * 2).tobytes())
    with pytest.raises(raw.RawError):
        raw.read(str(path))


# held source

def test_hold_swing_of_a_known_tone():
    time = np.linspace(0, 400e-9, 40001)
    rail = 2.3 + 0.2 * np.sin(2 * np.pi * 77e6 * time)
    assert loop.hold_swing(time, rail) == pytest.approx(0.4, rel=1e-3)


def test_hold_swing_ignores_slow_drift():
    time = np.linspace(0, 400e-9, 40001)
    rail = 2.3 + 0.5 * time / 400e-9
    # 20 ns of a 0.5 V drift over 400 ns
    assert loop.hold_swing(time, rail) == pytest.approx(0.025, rel=1e-3)


def test_hold_shorter_than_the_window_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(figures.MeasureError):
        loop.hold_swing(time, np.ones_like(time))


# held sources at the points left out of a margin

class Hold(dict):
    """A held transient's plot: a tone of known swing on the rail, at a given source level."""

    def __init__(self, level, swing):
        time = np.linspace(0, 400e-9, 40001)
        super().__init__({"time": time, "v(vdd)": 2.4 + swing / 2 * np.sin(2 * np.pi * 77e6 * time),
                          "v(src)": np.interp(time, [0, 100e-9, 400e-9], [0, level, level])})


def scan_with_held_points():
    """A negative-feedback point, one held for BASE and one held for B2, each at its own source level."""
    steady = three_poles(10, (1e6, 30e6, 300e6))
    flipped = three_poles(-3, (1e6,))
    return [point(2.40, 1e-3, steady), point(2.45, 2e-3, flipped, steady), point(2.50, 4e-3, steady, flipped)]


def test_held_swing_is_the_largest_of_the_held_points_in_either_order():
    points = scan_with_held_points()
    levels = [p.rail_v + 50 * p.current_a for p in points[1:]]
    for swings in ((0.02, 0.09), (0.09, 0.02)):
        holds = [Hold(level, swing) for level, swing in zip(levels, swings)]
        values = loop.held_figures(points, holds)
        assert values["held_points"] == 2
        assert values["held_swing_v"] == pytest.approx(0.09, rel=1e-3)


def test_scan_without_held_points_has_no_swing():
    steady = three_poles(10, (1e6, 30e6, 300e6))
    assert loop.held_figures([point(2.4, 1e-3, steady)], []) == {"held_points": 0, "held_swing_v": 0.0}


def test_missing_or_extra_held_transient_fails():
    points = scan_with_held_points()
    level = points[1].rail_v + 50 * points[1].current_a
    with pytest.raises(figures.MeasureError, match="held the source at 1"):
        loop.held_figures(points, [Hold(level, 0.01)])
    with pytest.raises(figures.MeasureError, match="held the source at 0"):
        loop.held_figures(points, [])


def test_held_transient_at_another_level_fails():
    points = scan_with_held_points()
    levels = [p.rail_v + 50 * p.current_a for p in points[1:]]
    with pytest.raises(figures.MeasureError, match="ran at"):
        loop.held_figures(points, [Hold(levels[1], 0.01), Hold(levels[0], 0.01)])
